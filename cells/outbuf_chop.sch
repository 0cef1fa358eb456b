v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=T}
C {ipin.sym} -400 40 0 0 {name=p2 lab=C}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CHOP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CHOPB}
C {opin.sym} -400 160 0 0 {name=p5 lab=INP}
C {opin.sym} -400 200 0 0 {name=p6 lab=INN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=CHOPB}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=T}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {mid-rail transmission gates} -60 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=INP}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=CHOP}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=T}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=INN}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=CHOPB}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=C}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VSS}
C {asap7/pfet.sym} 600 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=INN}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=CHOP}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=C}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l4_20_-30 lab=INN}
C {lab_pin.sym} 780 0 0 0 {name=l4_-20_0 lab=CHOP}
C {lab_pin.sym} 820 30 0 0 {name=l4_20_30 lab=T}
C {lab_pin.sym} 820 0 0 0 {name=l4_20_0 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l5_20_-30 lab=INN}
C {lab_pin.sym} 980 0 0 0 {name=l5_-20_0 lab=CHOPB}
C {lab_pin.sym} 1020 30 0 0 {name=l5_20_30 lab=T}
C {lab_pin.sym} 1020 0 0 0 {name=l5_20_0 lab=VDD}
C {asap7/nfet.sym} 0 160 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_20_-30 lab=INP}
C {lab_pin.sym} -20 160 0 0 {name=l6_-20_0 lab=CHOP}
C {lab_pin.sym} 20 190 0 0 {name=l6_20_30 lab=C}
C {lab_pin.sym} 20 160 0 0 {name=l6_20_0 lab=VSS}
C {asap7/pfet.sym} 200 160 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 130 0 0 {name=l7_20_-30 lab=INP}
C {lab_pin.sym} 180 160 0 0 {name=l7_-20_0 lab=CHOPB}
C {lab_pin.sym} 220 190 0 0 {name=l7_20_30 lab=C}
C {lab_pin.sym} 220 160 0 0 {name=l7_20_0 lab=VDD}
