v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window stage: the falling edge of Y is starved by NS, whose gate sits near threshold} -40 -260 0 0 0.3 0.3 {}
T {l=20n nfin=1: fast pull-up, so only the falling edge is slow} 200 -120 0 0 0.2 0.2 {}
T {l=20n nfin=2: switch, small against NS} 200 -20 0 0 0.2 0.2 {}
T {l=120n nfin=4 m=3: near-threshold current rises with temperature, so the stage is shorter at ss (hot)} 200 80 0 0 0.2 0.2 {}
T {and longer at ff (cold); twelve long fins set about 120 ps at tt and keep mismatch down} 200 100 0 0 0.2 0.2 {}
N -40 -160 120 -160 {lab=VDD}
N 120 -160 120 -130 {lab=VDD}
N 120 -100 160 -100 {lab=VDD}
N 160 -100 160 -160 {lab=VDD}
N 120 -160 160 -160 {lab=VDD}
N 120 -70 120 -30 {lab=Y}
N 120 -50 320 -50 {lab=Y}
N -40 -50 40 -50 {lab=A}
N 40 -100 40 0 {lab=A}
N 40 -100 80 -100 {lab=A}
N 40 0 80 0 {lab=A}
N 120 30 120 70 {lab=s1}
N -40 100 80 100 {lab=VB}
N 120 130 120 160 {lab=VSS}
N -40 160 160 160 {lab=VSS}
N 120 0 160 0 {lab=VSS}
N 160 0 160 160 {lab=VSS}
N 120 100 160 100 {lab=VSS}
C {ipin.sym} -40 -50 0 0 {name=p1 lab=A}
C {ipin.sym} -40 100 0 0 {name=p3 lab=VB}
C {opin.sym} 320 -50 0 0 {name=p2 lab=Y}
C {iopin.sym} -40 -160 0 1 {name=p4 lab=VDD}
C {iopin.sym} -40 160 0 1 {name=p5 lab=VSS}
C {asap7/pfet.sym} 100 -100 2 1 {name=NP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/nfet.sym} 100 0 0 0 {name=NN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {asap7/nfet.sym} 100 100 0 0 {name=NS model=nmos_lvt l=120n nfin=4 nf=1 m=3}
