v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLKOUT driver} -200 -260 0 0 0.4 0.4 {}
N -200 -140 20 -140 {lab=VDD}
N 20 -140 20 -90 {lab=VDD}
N -200 0 -60 0 {lab=A}
N -60 -60 -60 0 {lab=A}
N -60 0 -60 60 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 200 0 {lab=Y}
N 20 90 20 140 {lab=VSS}
N -200 140 20 140 {lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -140 2 0 {name=p3 lab=VDD}
C {iopin.sym} -200 140 2 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 0 60 0 0 {name=NN model=nmos_lvt l=20n nfin=14 nf=4 m=1}
C {lab_pin.sym} 20 60 2 0 {name=l1 lab=VSS}
T {56 fins: 25 ps edges or less
into 52 fF at ss} 180 80 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -60 2 1 {name=NP model=pmos_lvt l=20n nfin=18 nf=4 m=1}
C {lab_pin.sym} 20 -60 2 0 {name=l2 lab=VDD}
T {72 fins} 180 -110 0 0 0.2 0.2 {}
