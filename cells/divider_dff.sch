v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flip-flop, rising edge} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CKP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CKN}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q}
C {opin.sym} -400 160 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NTM model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 fin: charges one storage node} 30 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NTMP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=M}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matched} 230 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=NM1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=MB}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=M}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1 fin: drives the keeper and slave gate} 430 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NM1P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=MB}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {matched} 630 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=NM2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=MF}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=MB}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1 fin: keeper, weaker than the data path} 830 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 0 0 0 {name=NM2P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=MF}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {matched} 1030 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 200 0 0 {name=NTK model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=MF}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 fin: keeper path} 30 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 200 0 0 {name=NTKP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=M}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 220 230 0 0 {name=l31 sig_type=std_logic lab=MF}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {matched} 230 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 200 0 0 {name=NTS model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=MB}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1 fin: charges one storage node} 430 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 200 0 0 {name=NTSP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=MB}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {matched} 630 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=NS1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=SB}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1 fin: keeper and QN driver} 830 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=NS1P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {matched} 1030 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 400 0 0 {name=NS2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=SF}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {1 fin: keeper, weaker than the data path} 30 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 400 0 0 {name=NS2P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l53 sig_type=std_logic lab=SF}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 430 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {matched} 230 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 400 0 0 {name=NTL model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l57 sig_type=std_logic lab=S}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 420 430 0 0 {name=l59 sig_type=std_logic lab=SF}
C {lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 fin: keeper path} 430 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 400 0 0 {name=NTLP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 370 0 0 {name=l61 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=SF}
C {lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {matched} 630 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 400 0 0 {name=NQ model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 370 0 0 {name=l65 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {2 fins: two gates and wire} 830 440 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 400 0 0 {name=NQP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {matched} 1030 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 600 0 0 {name=NQN model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=QN}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=SB}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {1 fin: one NOR input} 30 640 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 600 0 0 {name=NQNP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 570 0 0 {name=l77 sig_type=std_logic lab=QN}
C {lab_pin.sym} 180 600 0 0 {name=l78 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 630 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {matched} 230 640 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 0 870 0 0 {name=l81 sig_type=std_logic lab=M}
C {lab_pin.sym} 0 930 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 100 900 0 0 {name=C2 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 100 870 0 0 {name=l83 sig_type=std_logic lab=MB}
C {lab_pin.sym} 100 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 200 900 0 0 {name=C3 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 200 870 0 0 {name=l85 sig_type=std_logic lab=MF}
C {lab_pin.sym} 200 930 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {capa.sym} 300 900 0 0 {name=C4 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 300 870 0 0 {name=l87 sig_type=std_logic lab=S}
C {lab_pin.sym} 300 930 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {capa.sym} 400 900 0 0 {name=C5 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 400 870 0 0 {name=l89 sig_type=std_logic lab=SB}
C {lab_pin.sym} 400 930 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {capa.sym} 500 900 0 0 {name=C6 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 500 870 0 0 {name=l91 sig_type=std_logic lab=SF}
C {lab_pin.sym} 500 930 0 0 {name=l92 sig_type=std_logic lab=VSS}
