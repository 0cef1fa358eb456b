v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=A}
C {iopin.sym} -300 40 0 0 {name=p2 lab=B}
C {ipin.sym} -300 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 100 0 0 0 {name=Nn model=nmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {48 fins, about 90 ohm at VMID} 160 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 0 0 0 {name=Np model=pmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDD}
T {48 fins, about 90 ohm at VMID} 580 30 0 0 0.2 0.2 {}
