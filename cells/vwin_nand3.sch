v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-flop gate at 100 MHz: one-fin PMOS, two-fin NMOS in the three-high stack} 40 420 0 0 0.25 0.25 {}
T {PMOS 1 fin, 20n} 100 -110 0 0 0.2 0.2 {}
T {PMOS 1 fin, 20n} 260 -110 0 0 0.2 0.2 {}
T {PMOS 1 fin, 20n} 540 -80 0 0 0.2 0.2 {}
T {NMOS 2 fins, 20n} 540 40 0 0 0.2 0.2 {}
T {NMOS 2 fins, 20n} 540 160 0 0 0.2 0.2 {}
T {NMOS 2 fins, 20n} 540 280 0 0 0.2 0.2 {}
N 40 -120 180 -120 {lab=VDD}
N 180 -120 340 -120 {lab=VDD}
N 340 -120 500 -120 {lab=VDD}
N 180 -90 180 -120 {lab=VDD}
N 340 -90 340 -120 {lab=VDD}
N 500 -90 500 -120 {lab=VDD}
N 180 -30 180 0 {lab=Y}
N 180 0 340 0 {lab=Y}
N 340 -30 340 0 {lab=Y}
N 340 0 500 0 {lab=Y}
N 500 -30 500 0 {lab=Y}
N 500 0 500 30 {lab=Y}
N 500 0 640 0 {lab=Y}
N 500 90 500 120 {lab=m1}
N 500 120 500 150 {lab=m1}
N 500 120 580 120 {lab=m1}
N 500 210 500 240 {lab=m2}
N 500 240 500 270 {lab=m2}
N 500 240 660 240 {lab=m2}
N 500 330 500 360 {lab=VSS}
N 40 360 500 360 {lab=VSS}
N 500 360 580 360 {lab=VSS}
N 580 360 660 360 {lab=VSS}
N 580 180 580 360 {lab=VSS}
N 660 300 660 360 {lab=VSS}
N 40 60 120 60 {lab=A}
N 120 60 120 -60 {lab=A}
N 120 -60 140 -60 {lab=A}
N 120 60 480 60 {lab=A}
N 40 180 280 180 {lab=B}
N 280 180 480 180 {lab=B}
N 280 180 280 -60 {lab=B}
N 280 -60 300 -60 {lab=B}
N 40 300 440 300 {lab=C}
N 440 300 480 300 {lab=C}
N 440 300 440 -60 {lab=C}
N 440 -60 460 -60 {lab=C}
C {ipin.sym} 40 60 0 0 {name=p1 lab=A}
C {ipin.sym} 40 180 0 0 {name=p2 lab=B}
C {ipin.sym} 40 300 0 0 {name=p3 lab=C}
C {opin.sym} 640 0 0 0 {name=p4 lab=Y}
C {iopin.sym} 40 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 360 0 1 {name=p6 lab=VSS}
C {asap7/pfet.sym} 160 -60 2 1 {name=Npa model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/pfet.sym} 320 -60 2 1 {name=Npb model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/pfet.sym} 480 -60 2 1 {name=Npc model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/nfet.sym} 480 60 0 0 {name=Nna model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {asap7/nfet.sym} 480 180 0 0 {name=Nnb model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {asap7/nfet.sym} 480 300 0 0 {name=Nnc model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 180 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 500 -60 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 500 60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 500 180 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 500 300 0 1 {name=l6 lab=VSS}
C {capa.sym} 580 150 0 0 {name=Cm1 value="\{0.15f*wire*cspread\}" m=1}
C {capa.sym} 660 270 0 0 {name=Cm2 value="\{0.15f*wire*cspread\}" m=1}
T {wire loads} 680 150 0 0 0.2 0.2 {}
