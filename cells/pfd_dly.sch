v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 120 0 0 0 {name=Nn model=nmos_lvt l=120n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 320 0 0 0 {name=Np model=pmos_lvt l=120n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VDD}
T {One fin at long length sets the stage delay with a small gate load} -200 360 0 0 0.3 0.3 {}
