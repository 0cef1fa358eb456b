v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-input NOR} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {opin.sym} -400 80 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NA model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} 30 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=NB model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} 230 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 0 0 0 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {2 fins: two-high stack} 430 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {2 fins: two-high stack} 630 40 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 0 270 0 0 {name=l17 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 330 0 0 {name=l18 sig_type=std_logic lab=VSS}
