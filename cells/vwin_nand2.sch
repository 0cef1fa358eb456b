v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-flop gate at 100 MHz: one-fin PMOS, two-fin NMOS so the stack matches the pull-up} 40 300 0 0 0.25 0.25 {}
T {PMOS 1 fin, 20n} 100 -110 0 0 0.2 0.2 {}
T {PMOS 1 fin, 20n} 380 -80 0 0 0.2 0.2 {}
T {NMOS 2 fins, 20n, top of stack} 380 40 0 0 0.2 0.2 {}
T {NMOS 2 fins, 20n} 380 160 0 0 0.2 0.2 {}
N 40 -120 180 -120 {lab=VDD}
N 180 -120 340 -120 {lab=VDD}
N 180 -90 180 -120 {lab=VDD}
N 340 -90 340 -120 {lab=VDD}
N 180 -30 180 0 {lab=Y}
N 180 0 340 0 {lab=Y}
N 340 -30 340 0 {lab=Y}
N 340 0 340 30 {lab=Y}
N 340 0 480 0 {lab=Y}
N 340 90 340 120 {lab=m}
N 340 120 340 150 {lab=m}
N 340 120 420 120 {lab=m}
N 340 210 340 240 {lab=VSS}
N 40 240 340 240 {lab=VSS}
N 340 240 420 240 {lab=VSS}
N 420 180 420 240 {lab=VSS}
N 40 60 120 60 {lab=A}
N 120 60 120 -60 {lab=A}
N 120 -60 140 -60 {lab=A}
N 120 60 300 60 {lab=A}
N 40 180 260 180 {lab=B}
N 260 180 300 180 {lab=B}
N 260 180 260 -60 {lab=B}
N 260 -60 300 -60 {lab=B}
C {ipin.sym} 40 60 0 0 {name=p1 lab=A}
C {ipin.sym} 40 180 0 0 {name=p2 lab=B}
C {opin.sym} 480 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 40 -120 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 240 0 1 {name=p5 lab=VSS}
C {asap7/pfet.sym} 160 -60 2 1 {name=Npa model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/pfet.sym} 320 -60 2 1 {name=Npb model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/nfet.sym} 320 60 0 0 {name=Nna model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {asap7/nfet.sym} 320 180 0 0 {name=Nnb model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 180 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 340 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 340 60 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 340 180 0 1 {name=l4 lab=VSS}
C {capa.sym} 420 150 0 0 {name=Cm value="\{0.15f*wire*cspread\}" m=1}
T {wire load} 440 140 0 0 0.2 0.2 {}
