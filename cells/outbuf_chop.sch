v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fins each, as mid-rail
transmission gates} 140 -130 0 0 0.2 0.2 {}
T {straight while CHOP is low} 100 -260 0 0 0.25 0.25 {}
T {crossed while CHOP is high} 900 -260 0 0 0.25 0.25 {}
N -200 -200 120 -200 {lab=T}
N 120 -200 920 -200 {lab=T}
N -200 -160 520 -160 {lab=C}
N 520 -160 1320 -160 {lab=C}
N 120 160 1320 160 {lab=INP}
N 1320 160 1640 160 {lab=INP}
N 520 200 920 200 {lab=INN}
N 920 200 1640 200 {lab=INN}
N -200 260 300 260 {lab=CHOP}
N 300 260 700 260 {lab=CHOP}
N 700 260 740 260 {lab=CHOP}
N 740 260 1140 260 {lab=CHOP}
N -200 300 -60 300 {lab=CHOPB}
N -60 300 340 300 {lab=CHOPB}
N 340 300 1100 300 {lab=CHOPB}
N 1100 300 1500 300 {lab=CHOPB}
N 20 -30 20 -60 {lab=T}
N 20 -60 120 -60 {lab=T}
N 120 -60 220 -60 {lab=T}
N 220 -60 220 -30 {lab=T}
N 120 -60 120 -200 {lab=T}
N 20 30 20 60 {lab=INP}
N 20 60 120 60 {lab=INP}
N 120 60 220 60 {lab=INP}
N 220 60 220 30 {lab=INP}
N 120 60 120 160 {lab=INP}
N -20 0 -60 0 {lab=CHOPB}
N -60 0 -60 300 {lab=CHOPB}
N 260 0 300 0 {lab=CHOP}
N 300 0 300 260 {lab=CHOP}
N 420 -30 420 -60 {lab=C}
N 420 -60 520 -60 {lab=C}
N 520 -60 620 -60 {lab=C}
N 620 -60 620 -30 {lab=C}
N 520 -60 520 -160 {lab=C}
N 420 30 420 60 {lab=INN}
N 420 60 520 60 {lab=INN}
N 520 60 620 60 {lab=INN}
N 620 60 620 30 {lab=INN}
N 520 60 520 200 {lab=INN}
N 380 0 340 0 {lab=CHOPB}
N 340 0 340 300 {lab=CHOPB}
N 660 0 700 0 {lab=CHOP}
N 700 0 700 260 {lab=CHOP}
N 820 -30 820 -60 {lab=T}
N 820 -60 920 -60 {lab=T}
N 920 -60 1020 -60 {lab=T}
N 1020 -60 1020 -30 {lab=T}
N 920 -60 920 -200 {lab=T}
N 820 30 820 60 {lab=INN}
N 820 60 920 60 {lab=INN}
N 920 60 1020 60 {lab=INN}
N 1020 60 1020 30 {lab=INN}
N 920 60 920 200 {lab=INN}
N 780 0 740 0 {lab=CHOP}
N 740 0 740 260 {lab=CHOP}
N 1060 0 1100 0 {lab=CHOPB}
N 1100 0 1100 300 {lab=CHOPB}
N 1220 -30 1220 -60 {lab=C}
N 1220 -60 1320 -60 {lab=C}
N 1320 -60 1420 -60 {lab=C}
N 1420 -60 1420 -30 {lab=C}
N 1320 -60 1320 -160 {lab=C}
N 1220 30 1220 60 {lab=INP}
N 1220 60 1320 60 {lab=INP}
N 1320 60 1420 60 {lab=INP}
N 1420 60 1420 30 {lab=INP}
N 1320 60 1320 160 {lab=INP}
N 1180 0 1140 0 {lab=CHOP}
N 1140 0 1140 260 {lab=CHOP}
N 1460 0 1500 0 {lab=CHOPB}
N 1500 0 1500 300 {lab=CHOPB}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=T}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=C}
C {ipin.sym} -200 260 0 0 {name=p3 lab=CHOP}
C {ipin.sym} -200 300 0 0 {name=p4 lab=CHOPB}
C {opin.sym} 1640 160 0 0 {name=p5 lab=INP}
C {opin.sym} 1640 200 0 0 {name=p6 lab=INN}
C {iopin.sym} -200 -340 2 0 {name=p7 lab=VDD}
C {iopin.sym} -200 -300 2 0 {name=p8 lab=VSS}
C {asap7/nfet.sym} 0 0 2 1 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=VSS}
C {asap7/pfet.sym} 240 0 2 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=VDD}
C {asap7/nfet.sym} 400 0 2 1 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 0 2 0 {name=l3 lab=VSS}
C {asap7/pfet.sym} 640 0 2 0 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 800 0 2 1 {name=NN3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 0 2 0 {name=l5 lab=VSS}
C {asap7/pfet.sym} 1040 0 2 0 {name=NP3 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 0 0 0 {name=l6 lab=VDD}
C {asap7/nfet.sym} 1200 0 2 1 {name=NN4 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1220 0 2 0 {name=l7 lab=VSS}
C {asap7/pfet.sym} 1440 0 2 0 {name=NP4 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1420 0 0 0 {name=l8 lab=VDD}
