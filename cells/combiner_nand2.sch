v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge gate: Y is low while both taps are high. A rises while B is already high, so A sits next to Y} -300 -420 0 0 0.3 0.3 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 500 -300 {lab=VDD}
N 20 -300 20 -250 {lab=VDD}
N 500 -300 500 -250 {lab=VDD}
N 20 -190 20 -150 {lab=Y}
N 500 -190 500 -150 {lab=Y}
N 20 -150 500 -150 {lab=Y}
N 500 -150 900 -150 {lab=Y}
N 20 -150 20 -110 {lab=Y}
N 20 -50 20 -20 {lab=X}
N 20 -20 20 10 {lab=X}
N 20 -20 340 -20 {lab=X}
N 340 40 340 130 {lab=VSS}
N 20 70 20 130 {lab=VSS}
N -300 130 20 130 {lab=VSS}
N 20 130 340 130 {lab=VSS}
N -300 -80 -60 -80 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 -220 -60 -80 {lab=A}
N -60 -220 -20 -220 {lab=A}
N -300 40 -100 40 {lab=B}
N -100 40 -20 40 {lab=B}
N -100 -270 -100 40 {lab=B}
N -100 -270 420 -270 {lab=B}
N 420 -270 420 -220 {lab=B}
N 420 -220 460 -220 {lab=B}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=A}
C {ipin.sym} -300 40 0 0 {name=p2 lab=B}
C {opin.sym} 900 -150 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 130 2 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -220 2 1 {name=N3 model=pmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 20 -220 2 0 {name=l1 sig_type=std_logic lab=VDD}
T {32 fins: two thirds of the NMOS width} 140 -245 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 480 -220 2 1 {name=N4 model=pmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 500 -220 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {32 fins: as N3, so B loads its tap as A does} 600 -245 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -80 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 20 -80 2 0 {name=l3 sig_type=std_logic lab=VSS}
T {48 fins: its threshold against the slow tap edge sets most of the path mismatch} 140 -110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 40 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=12 m=1}
C {lab_pin.sym} 20 40 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {48 fins: stack partner of N1} 140 60 0 0 0.2 0.2 {}
C {lab_wire.sym} 200 -20 0 0 {name=l5 sig_type=std_logic lab=X}
C {capa.sym} 340 10 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
T {stack node wire} 150 0 0 0 0.2 0.2 {}
