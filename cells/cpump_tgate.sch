v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -140 0 -140 {lab=EN}
N 0 -140 0 -80 {lab=EN}
N -200 0 -80 0 {lab=A}
N -80 -40 -80 0 {lab=A}
N -80 0 -80 40 {lab=A}
N -80 -40 -30 -40 {lab=A}
N -80 40 -30 40 {lab=A}
N 30 -40 80 -40 {lab=B}
N 30 40 80 40 {lab=B}
N 80 -40 80 0 {lab=B}
N 80 0 80 40 {lab=B}
N 80 0 200 0 {lab=B}
N 0 80 0 140 {lab=ENB}
N -200 140 0 140 {lab=ENB}
C {iopin.sym} -200 0 2 0 {name=p1 lab=A}
C {iopin.sym} 200 0 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -220 2 0 {name=p5 lab=VDD}
C {iopin.sym} -200 220 2 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 -60 3 1 {name=Nn model=nmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 0 -40 3 0 {name=l4 lab=VSS}
T {48 fins, about 90 ohm at VMID} 40 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 60 3 0 {name=Np model=pmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 0 40 1 0 {name=l8 lab=VDD}
T {48 fins, about 90 ohm at VMID} 40 90 0 0 0.2 0.2 {}
