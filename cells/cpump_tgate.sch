v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -180 0 -180 {lab=EN}
N 0 -180 0 -120 {lab=EN}
N -200 0 -80 0 {lab=A}
N -80 -80 -80 0 {lab=A}
N -80 0 -80 80 {lab=A}
N -80 -80 -30 -80 {lab=A}
N -80 80 -30 80 {lab=A}
N 30 -80 80 -80 {lab=B}
N 30 80 80 80 {lab=B}
N 80 -80 80 0 {lab=B}
N 80 0 80 80 {lab=B}
N 80 0 200 0 {lab=B}
N 0 120 0 180 {lab=ENB}
N -200 180 0 180 {lab=ENB}
C {iopin.sym} -200 0 2 0 {name=p1 lab=A}
C {iopin.sym} 200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -180 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 180 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -260 2 0 {name=p5 lab=VDD}
C {iopin.sym} -200 260 2 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 -100 3 1 {name=Nn model=nmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 0 -80 3 0 {name=l4 lab=VSS}
T {48 fins, about 90 ohm at VMID} 40 -160 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 100 3 0 {name=Np model=pmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 0 80 1 0 {name=l8 lab=VDD}
T {48 fins, about 90 ohm at VMID} 40 140 0 0 0.2 0.2 {}
