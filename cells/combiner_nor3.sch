v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Merge of the three NAND3 outputs, PMOS stack in three rotations} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=C}
C {opin.sym} -300 -210 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=8 m=1
comment="32 fins, one per input, carries the matched edge"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 160 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=8 m=1
comment="same as N1"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 320 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 nf=8 m=1
comment="same as N1"}
C {lab_pin.sym} 340 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 340 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 480 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="16 fins, one of three rotations, a third of the series drive"}
C {lab_pin.sym} 500 -30 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 460 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 30 0 0 {name=l15 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 640 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 660 -30 0 0 {name=l17 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 620 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 660 30 0 0 {name=l19 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 800 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 820 -30 0 0 {name=l21 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 780 0 0 0 {name=l22 sig_type=std_logic lab=C}
C {lab_pin.sym} 820 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {capa.sym} 960 300 0 0 {name=C1 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 960 270 0 0 {name=l25 sig_type=std_logic lab=S0A}
C {lab_pin.sym} 960 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {capa.sym} 1060 300 0 0 {name=C2 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 1060 270 0 0 {name=l27 sig_type=std_logic lab=S0B}
C {lab_pin.sym} 1060 330 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1160 0 0 0 {name=N7 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 1180 -30 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1140 0 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 30 0 0 {name=l31 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 1180 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 1320 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 1340 -30 0 0 {name=l33 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 1300 0 0 0 {name=l34 sig_type=std_logic lab=C}
C {lab_pin.sym} 1340 30 0 0 {name=l35 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1340 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 1480 0 0 0 {name=N9 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 1500 -30 0 0 {name=l37 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1460 0 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 1500 30 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {capa.sym} 1640 300 0 0 {name=C3 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 1640 270 0 0 {name=l41 sig_type=std_logic lab=S1A}
C {lab_pin.sym} 1640 330 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 1740 300 0 0 {name=C4 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 1740 270 0 0 {name=l43 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 1740 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1840 0 0 0 {name=N10 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 1860 -30 0 0 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1820 0 0 0 {name=l46 sig_type=std_logic lab=C}
C {lab_pin.sym} 1860 30 0 0 {name=l47 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 1860 0 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 2000 0 0 0 {name=N11 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 2020 -30 0 0 {name=l49 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 1980 0 0 0 {name=l50 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 30 0 0 {name=l51 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2020 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 2160 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="same as N4"}
C {lab_pin.sym} 2180 -30 0 0 {name=l53 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2140 0 0 0 {name=l54 sig_type=std_logic lab=B}
C {lab_pin.sym} 2180 30 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {capa.sym} 2320 300 0 0 {name=C5 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 2320 270 0 0 {name=l57 sig_type=std_logic lab=S2A}
C {lab_pin.sym} 2320 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 2420 300 0 0 {name=C6 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="stack node"}
C {lab_pin.sym} 2420 270 0 0 {name=l59 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 2420 330 0 0 {name=l60 sig_type=std_logic lab=VSS}
