v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {opin.sym} -200 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 120 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l1 lab=Y}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 320 0 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=B}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 520 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {asap7/pfet.sym} 720 0 0 0 {name=Np2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
C {capa.sym} 120 240 0 0 {name=Cs1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 120 210 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 120 270 0 0 {name=l18 lab=VSS}
T {Two fins in the stack and in each pull-up keep both edges near an inverter delay} -200 360 0 0 0.3 0.3 {}
