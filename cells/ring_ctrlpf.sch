v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTR line low-pass: one CTR bit to the gate of its DAC switch, bypassed while PRESET is on} -300 -320 0 0 0.35 0.35 {}
N -300 0 -60 0 {lab=IN}
N -60 0 -30 0 {lab=IN}
N -60 -80 -60 0 {lab=IN}
N -60 0 -60 80 {lab=IN}
N -60 -80 -30 -80 {lab=IN}
N -60 80 -30 80 {lab=IN}
N 30 0 60 0 {lab=OUT}
N 60 -80 60 0 {lab=OUT}
N 60 0 60 80 {lab=OUT}
N 30 -80 60 -80 {lab=OUT}
N 30 80 60 80 {lab=OUT}
N 60 0 200 0 {lab=OUT}
N 200 0 400 0 {lab=OUT}
N 200 0 200 30 {lab=OUT}
N 200 90 200 240 {lab=VSS}
N -300 240 200 240 {lab=VSS}
N -300 -160 0 -160 {lab=PRESET}
N 0 -160 0 -120 {lab=PRESET}
N -300 160 0 160 {lab=PRESETB}
N 0 160 0 120 {lab=PRESETB}
N 0 -80 0 -50 {lab=VSS}
N 0 80 0 50 {lab=VDD}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {opin.sym} 400 0 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=PRESET}
C {ipin.sym} -300 160 0 0 {name=p4 lab=PRESETB}
C {iopin.sym} -300 -240 2 0 {name=p5 lab=VDD}
C {iopin.sym} -300 240 2 0 {name=p6 lab=VSS}
C {res.sym} 0 0 1 0 {name=R1 value=\{3.3meg*rspread\} m=1}
T {6.6 us with C1, 5.05 us at the low passive corner} -120 20 0 0 0.18 0.18 {}
C {capa.sym} 200 60 0 0 {name=C1 value=\{2p*cspread\} m=1}
T {2 pF: a small R would need a larger C} 230 50 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 -100 1 0 {name=N1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 0 -50 0 0 {name=l1 lab=VSS}
T {bypass while PRESET is on: 2 fins, some 10 kohm against 2 pF, so about 20 ns; off, its charge is a few aF on 2 pF} 80 -200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 100 3 0 {name=N2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 0 50 0 0 {name=l2 lab=VDD}
T {PMOS half passes the high level} 80 140 0 0 0.18 0.18 {}
