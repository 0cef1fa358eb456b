v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Thresholds are 0.6 and 0.4 of VDD, so they move with the supply as the pump compliance does} 40 200 0 0 0.25 0.25 {}
T {1 uA in the ladder, 120 kohm at each tap} 40 230 0 0 0.25 0.25 {}
T {diode 4 fins, 500n: long so that
0.5 uA needs about 0.3 V of VSG,
the tails copy it} 260 -180 0 0 0.2 0.2 {}
T {0.5 uA from (VDD - VSG)/Rb} 260 -40 0 0 0.2 0.2 {}
T {2 units} 420 -160 0 0 0.2 0.2 {}
T {1 unit, sets the width} 420 -60 0 0 0.2 0.2 {}
T {2 units} 420 40 0 0 0.2 0.2 {}
N 40 -200 240 -200 {lab=VDD}
N 240 -200 400 -200 {lab=VDD}
N 240 -170 240 -200 {lab=VDD}
N 400 -170 400 -200 {lab=VDD}
N 240 -110 240 -80 {lab=PB}
N 200 -140 180 -140 {lab=PB}
N 180 -140 180 -80 {lab=PB}
N 180 -80 240 -80 {lab=PB}
N 40 -80 180 -80 {lab=PB}
N 240 -80 240 -50 {lab=PB}
N 240 10 240 140 {lab=VSS}
N 40 140 240 140 {lab=VSS}
N 240 140 400 140 {lab=VSS}
N 400 -110 400 -90 {lab=THH}
N 400 -90 400 -70 {lab=THH}
N 400 -90 560 -90 {lab=THH}
N 400 -10 400 10 {lab=THL}
N 400 10 400 30 {lab=THL}
N 400 10 560 10 {lab=THL}
N 400 90 400 140 {lab=VSS}
C {opin.sym} 560 -90 0 0 {name=p1 lab=THH}
C {opin.sym} 560 10 0 0 {name=p2 lab=THL}
C {opin.sym} 40 -80 0 1 {name=p3 lab=PB}
C {iopin.sym} 40 -200 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 140 0 1 {name=p5 lab=VSS}
C {asap7/pfet.sym} 220 -140 2 1 {name=Npb model=pmos_lvt l=500n nfin=4 nf=1 m=1}
C {lab_pin.sym} 240 -140 0 1 {name=l1 lab=VDD}
C {res.sym} 240 -20 0 0 {name=Rb value="\{700k*rspread\}" m=1}
C {res.sym} 400 -140 0 0 {name=R1 value="\{280k*rspread\}" m=1}
C {res.sym} 400 -40 0 0 {name=R2 value="\{140k*rspread\}" m=1}
C {res.sym} 400 60 0 0 {name=R3 value="\{280k*rspread\}" m=1}
