v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static master-slave flip-flop, rising edge} -800 -420 0 0 0.4 0.4 {}
N -800 -260 -640 -260 {lab=CKN}
N -640 -260 -520 -260 {lab=CKN}
N -520 -260 0 -260 {lab=CKN}
N 0 -260 180 -260 {lab=CKN}
N -640 -260 -640 -80 {lab=CKN}
N -520 -260 -520 320 {lab=CKN}
N 0 -260 0 -80 {lab=CKN}
N 180 -260 180 320 {lab=CKN}
N -800 660 -640 660 {lab=CKP}
N -640 660 -520 660 {lab=CKP}
N -520 660 0 660 {lab=CKP}
N 0 660 180 660 {lab=CKP}
N -640 660 -640 80 {lab=CKP}
N -520 660 -520 480 {lab=CKP}
N 0 660 0 80 {lab=CKP}
N 180 660 180 480 {lab=CKP}
N -800 -200 -760 -200 {lab=VDD}
N -760 -200 -280 -200 {lab=VDD}
N -280 -200 400 -200 {lab=VDD}
N 400 -200 720 -200 {lab=VDD}
N -280 -200 -280 -100 {lab=VDD}
N 400 -200 400 -100 {lab=VDD}
N 720 -200 720 -100 {lab=VDD}
N -760 -200 -760 600 {lab=VDD}
N -760 600 -280 600 {lab=VDD}
N -280 600 400 600 {lab=VDD}
N 400 600 720 600 {lab=VDD}
N -280 490 -280 600 {lab=VDD}
N 400 490 400 600 {lab=VDD}
N 720 490 720 600 {lab=VDD}
N -800 200 -280 200 {lab=VSS}
N -280 200 400 200 {lab=VSS}
N 400 200 720 200 {lab=VSS}
N -280 100 -280 200 {lab=VSS}
N -280 200 -280 310 {lab=VSS}
N 400 100 400 200 {lab=VSS}
N 400 200 400 310 {lab=VSS}
N 720 100 720 200 {lab=VSS}
N 720 200 720 310 {lab=VSS}
N -800 0 -700 0 {lab=D}
N -700 -40 -670 -40 {lab=D}
N -700 40 -670 40 {lab=D}
N -700 -40 -700 0 {lab=D}
N -700 0 -700 40 {lab=D}
N -610 -40 -580 -40 {lab=M}
N -610 40 -580 40 {lab=M}
N -580 -40 -580 0 {lab=M}
N -580 0 -580 40 {lab=M}
N -580 0 -440 0 {lab=M}
N -440 0 -360 0 {lab=M}
N -440 0 -440 -30 {lab=M}
N -580 40 -580 360 {lab=M}
N -580 360 -550 360 {lab=M}
N -580 360 -580 440 {lab=M}
N -580 440 -550 440 {lab=M}
N -360 -70 -320 -70 {lab=M}
N -360 70 -320 70 {lab=M}
N -360 -70 -360 0 {lab=M}
N -360 0 -360 70 {lab=M}
N -280 -40 -280 0 {lab=MB}
N -280 0 -280 40 {lab=MB}
N -280 0 -200 0 {lab=MB}
N -200 0 -130 0 {lab=MB}
N -130 0 -60 0 {lab=MB}
N -130 0 -130 -30 {lab=MB}
N -200 0 -200 340 {lab=MB}
N -240 340 -200 340 {lab=MB}
N -200 340 -200 460 {lab=MB}
N -240 460 -200 460 {lab=MB}
N -60 -40 -30 -40 {lab=MB}
N -60 40 -30 40 {lab=MB}
N -60 -40 -60 0 {lab=MB}
N -60 0 -60 40 {lab=MB}
N -490 360 -460 360 {lab=MF}
N -490 440 -460 440 {lab=MF}
N -460 360 -460 400 {lab=MF}
N -460 400 -460 440 {lab=MF}
N -460 400 -380 400 {lab=MF}
N -380 400 -280 400 {lab=MF}
N -280 370 -280 400 {lab=MF}
N -280 400 -280 430 {lab=MF}
N 30 -40 60 -40 {lab=S}
N 30 40 60 40 {lab=S}
N 60 -40 60 0 {lab=S}
N 60 0 60 40 {lab=S}
N 60 0 120 0 {lab=S}
N 120 0 250 0 {lab=S}
N 250 0 320 0 {lab=S}
N 250 0 250 -30 {lab=S}
N 120 0 120 360 {lab=S}
N 120 360 150 360 {lab=S}
N 120 360 120 440 {lab=S}
N 120 440 150 440 {lab=S}
N 120 440 120 540 {lab=S}
N 120 540 640 540 {lab=S}
N 320 -70 360 -70 {lab=S}
N 320 70 360 70 {lab=S}
N 320 -70 320 0 {lab=S}
N 320 0 320 70 {lab=S}
N 640 340 680 340 {lab=S}
N 640 460 680 460 {lab=S}
N 640 340 640 460 {lab=S}
N 640 460 640 540 {lab=S}
N 400 -40 400 0 {lab=SB}
N 400 0 400 40 {lab=SB}
N 400 0 480 0 {lab=SB}
N 480 0 560 0 {lab=SB}
N 560 0 640 0 {lab=SB}
N 560 0 560 -30 {lab=SB}
N 480 0 480 340 {lab=SB}
N 440 340 480 340 {lab=SB}
N 480 340 480 460 {lab=SB}
N 440 460 480 460 {lab=SB}
N 640 -70 680 -70 {lab=SB}
N 640 70 680 70 {lab=SB}
N 640 -70 640 0 {lab=SB}
N 640 0 640 70 {lab=SB}
N 210 360 240 360 {lab=SF}
N 210 440 240 440 {lab=SF}
N 240 360 240 400 {lab=SF}
N 240 400 240 440 {lab=SF}
N 240 400 320 400 {lab=SF}
N 320 400 400 400 {lab=SF}
N 400 370 400 400 {lab=SF}
N 400 400 400 430 {lab=SF}
N 720 -40 720 0 {lab=QN}
N 720 0 720 40 {lab=QN}
N 720 0 900 0 {lab=QN}
N 720 370 720 400 {lab=Q}
N 720 400 720 430 {lab=Q}
N 720 400 900 400 {lab=Q}
C {ipin.sym} -800 0 0 0 {name=p1 lab=D}
C {ipin.sym} -800 660 0 0 {name=p2 lab=CKP}
C {ipin.sym} -800 -260 0 0 {name=p3 lab=CKN}
C {opin.sym} 900 400 0 0 {name=p4 lab=Q}
C {opin.sym} 900 0 0 0 {name=p5 lab=QN}
C {iopin.sym} -800 -200 2 0 {name=p6 lab=VDD}
C {iopin.sym} -800 200 2 0 {name=p7 lab=VSS}
C {asap7/nfet.sym} -640 -60 1 0 {name=NTM model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -640 -40 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} -640 60 1 1 {name=NTMP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -640 40 1 0 {name=l8 sig_type=std_logic lab=VDD}
T {1 fin, matched: charges one storage node} -740 120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -300 -70 2 1 {name=NM1P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 -70 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} -300 70 0 0 {name=NM1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 70 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {1 fin, matched: drives the keeper and slave gate} -260 -170 0 0 0.18 0.18 {}
C {asap7/nfet.sym} -260 340 2 0 {name=NM2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 340 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} -260 460 0 1 {name=NM2P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -280 460 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1 fin, matched: keeper, weaker than the data path} -460 560 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -520 340 3 1 {name=NTKP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -520 360 1 0 {name=l32 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} -520 460 3 0 {name=NTK model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -520 440 3 0 {name=l28 sig_type=std_logic lab=VSS}
T {1 fin, matched: keeper path} -740 250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 -60 1 0 {name=NTSP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 0 -40 3 0 {name=l40 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 0 60 1 1 {name=NTS model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 0 40 1 0 {name=l36 sig_type=std_logic lab=VSS}
T {1 fin, matched: charges one storage node} -100 120 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 380 -70 2 1 {name=NS1P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 400 -70 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 380 70 0 0 {name=NS1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 400 70 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {1 fin, matched: keeper and QN driver} 420 -170 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 420 340 2 0 {name=NS2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 400 340 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 420 460 0 1 {name=NS2P model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 400 460 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {1 fin, matched: keeper, weaker than the data path} 200 570 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 180 340 3 1 {name=NTL model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 360 1 0 {name=l60 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 180 460 3 0 {name=NTLP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 180 440 3 0 {name=l64 sig_type=std_logic lab=VDD}
T {1 fin, matched: keeper path} 200 250 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 700 340 2 1 {name=NQ model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 720 340 2 0 {name=l68 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 700 460 0 0 {name=NQP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 720 460 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {2 fins, matched: two gates and wire} 740 250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 700 -70 2 1 {name=NQNP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 720 -70 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 700 70 0 0 {name=NQN model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 720 70 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {1 fin, matched: one NOR input} 740 -170 0 0 0.18 0.18 {}
C {lab_wire.sym} -440 0 0 0 {name=l81 sig_type=std_logic lab=M}
C {capa.sym} -440 -60 2 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} -440 -90 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -130 0 0 0 {name=l83 sig_type=std_logic lab=MB}
C {capa.sym} -130 -60 2 0 {name=C2 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} -130 -90 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -380 400 0 0 {name=l85 sig_type=std_logic lab=MF}
C {capa.sym} -380 430 0 0 {name=C3 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} -380 460 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 250 0 0 0 {name=l87 sig_type=std_logic lab=S}
C {capa.sym} 250 -60 2 0 {name=C4 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 250 -90 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 560 0 0 0 {name=l89 sig_type=std_logic lab=SB}
C {capa.sym} 560 -60 2 0 {name=C5 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 560 -90 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 320 400 0 0 {name=l91 sig_type=std_logic lab=SF}
C {capa.sym} 320 430 0 0 {name=C6 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 320 460 0 0 {name=l92 sig_type=std_logic lab=VSS}
