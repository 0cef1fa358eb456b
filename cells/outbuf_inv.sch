v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {logic rate loads only} -60 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VDD}
