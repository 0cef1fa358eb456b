v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNA model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=MID}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {SR latch and decode, static} -60 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=NNB model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VSS}
C {asap7/pfet.sym} 400 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VDD}
C {asap7/pfet.sym} 600 0 0 0 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VDD}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0p lab=MID}
C {lab_pin.sym} 1400 30 0 0 {name=lc0m lab=VSS}
