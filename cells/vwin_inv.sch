v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One fin each side: it drives a few gate inputs at 100 MHz} 40 170 0 0 0.25 0.25 {}
T {PMOS 1 fin, 20n} 300 -80 0 0 0.2 0.2 {}
T {NMOS 1 fin, 20n} 300 40 0 0 0.2 0.2 {}
N 40 0 160 0 {lab=A}
N 160 0 160 -60 {lab=A}
N 160 -60 180 -60 {lab=A}
N 160 0 160 60 {lab=A}
N 160 60 180 60 {lab=A}
N 40 -120 220 -120 {lab=VDD}
N 220 -90 220 -120 {lab=VDD}
N 40 120 220 120 {lab=VSS}
N 220 90 220 120 {lab=VSS}
N 220 -30 220 0 {lab=Y}
N 220 0 220 30 {lab=Y}
N 220 0 380 0 {lab=Y}
C {ipin.sym} 40 0 0 0 {name=p1 lab=A}
C {opin.sym} 380 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 40 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} 40 120 0 1 {name=p4 lab=VSS}
C {asap7/pfet.sym} 200 -60 2 1 {name=Np model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {asap7/nfet.sym} 200 60 0 0 {name=Nn model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 60 0 1 {name=l2 lab=VSS}
