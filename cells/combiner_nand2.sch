v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Edge gate, A is the tap that rises first and sits next to Y} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=B}
C {opin.sym} -300 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=12 m=1
comment="48 fins, its threshold sets most of the path mismatch on slow tap edges"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 160 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=12 m=1
comment="stack partner of N1, same size"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 320 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4 nf=8 m=1
comment="32 fins, two thirds of the stack width"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 480 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4 nf=8 m=1
comment="same as N3, so input B loads its tap like input A"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {capa.sym} 640 300 0 0 {name=C1 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 640 270 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
