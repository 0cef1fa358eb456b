v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR} -300 -400 0 0 0.4 0.4 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 20 -250 {lab=VDD}
N -300 -220 -100 -220 {lab=A}
N -100 -220 -20 -220 {lab=A}
N -100 -220 -100 70 {lab=A}
N -100 70 100 70 {lab=A}
N 100 70 100 0 {lab=A}
N 100 0 120 0 {lab=A}
N -300 -40 -60 -40 {lab=B}
N -60 -120 -60 -40 {lab=B}
N -60 -40 -60 0 {lab=B}
N -60 -120 -20 -120 {lab=B}
N -60 0 -20 0 {lab=B}
N 20 -190 20 -170 {lab=X}
N 20 -170 20 -150 {lab=X}
N 20 -170 40 -170 {lab=X}
N 40 -170 240 -170 {lab=X}
N 20 -90 20 -60 {lab=Y}
N 20 -60 20 -30 {lab=Y}
N 20 -60 160 -60 {lab=Y}
N 160 -60 160 -30 {lab=Y}
N 160 -60 300 -60 {lab=Y}
N 20 30 20 100 {lab=VSS}
N 160 30 160 100 {lab=VSS}
N 240 -110 240 100 {lab=VSS}
N -300 100 20 100 {lab=VSS}
N 20 100 160 100 {lab=VSS}
N 160 100 240 100 {lab=VSS}
C {ipin.sym} -300 -220 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=B}
C {opin.sym} 300 -60 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 100 2 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -220 2 1 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -220 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {2 fins: two-high stack} 80 -250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -120 2 1 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {2 fins: two-high stack} 80 -120 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=NB model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} -60 130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 140 0 0 0 {name=NA model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} 180 30 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 -170 0 0 {name=l17 sig_type=std_logic lab=X}
C {capa.sym} 240 -140 0 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
