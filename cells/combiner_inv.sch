v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output inverter of the combiner, shared by every edge} -200 -300 0 0 0.3 0.3 {}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 100 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 20 -80 100 -80 {lab=VDD}
N 100 -200 100 -80 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 100 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 20 80 100 80 {lab=VSS}
N 100 80 100 200 {lab=VSS}
N -200 0 -60 0 {lab=A}
N -60 -80 -60 0 {lab=A}
N -60 0 -60 80 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 80 -20 80 {lab=A}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 460 0 {lab=Y}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 460 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -200 2 0 {name=p3 lab=VDD}
C {iopin.sym} -200 200 2 0 {name=p4 lab=VSS}
C {asap7/pfet.sym} 0 -80 2 1 {name=N2 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
T {16 fins: the CKC rising edge, the same for every path} 140 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 80 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=3 m=1}
T {12 fins: drives the output buffer's input} 140 100 0 0 0.2 0.2 {}
