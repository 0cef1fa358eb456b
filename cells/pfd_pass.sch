v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -180 0 -180 {lab=VDD}
N 0 -180 0 -120 {lab=VDD}
N -200 0 -80 0 {lab=A}
N -80 -80 -80 0 {lab=A}
N -80 0 -80 80 {lab=A}
N -80 -80 -30 -80 {lab=A}
N -80 80 -30 80 {lab=A}
N 30 -80 80 -80 {lab=Y}
N 30 80 80 80 {lab=Y}
N 80 -80 80 0 {lab=Y}
N 80 0 80 80 {lab=Y}
N 80 0 200 0 {lab=Y}
N 0 120 0 180 {lab=VSS}
N -200 180 0 180 {lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} 200 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -180 2 0 {name=p3 lab=VDD}
C {iopin.sym} -200 180 2 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 0 -100 1 0 {name=Nn model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 0 -80 3 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 0 100 1 1 {name=Np model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 0 80 1 0 {name=l8 lab=VDD}
T {Always on, sized so that its delay matches pfd_inv and the complement crosses with the true output} 120 -120 0 0 0.2 0.2 {}
