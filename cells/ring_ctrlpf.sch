v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTR line low-pass: one CTR bit to the gate of its DAC switch} -200 -200 0 0 0.35 0.35 {}
N -200 0 -60 0 {lab=IN}
N 0 0 100 0 {lab=OUT}
N 100 0 100 30 {lab=OUT}
N 100 0 300 0 {lab=OUT}
N 100 90 100 200 {lab=VSS}
N -200 200 100 200 {lab=VSS}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 300 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 200 2 0 {name=p3 lab=VSS}
C {res.sym} -30 0 1 0 {name=R1 value=\{3.3meg*rspread\} m=1}
T {6.6 us with C1, 5.05 us at the low passive corner} -120 -60 0 0 0.18 0.18 {}
C {capa.sym} 100 60 0 0 {name=C1 value=\{2p*cspread\} m=1}
T {2 pF: a small R would need a larger C} 130 50 0 0 0.18 0.18 {}
