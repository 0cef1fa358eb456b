v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable flip-flop: transmission-gate master and slave, rising edge of CK} -700 -180 0 0 0.4 0.4 {}
T {2-fin forward path, 1-fin feedback so the forward gates overwrite it} -700 -130 0 0 0.2 0.2 {}
C {ipin.sym} -700 260 0 0 {name=p1 lab=D}
C {ipin.sym} -700 450 0 0 {name=p2 lab=CK}
C {opin.sym} 760 140 0 0 {name=p3 lab=Q}
C {iopin.sym} -700 -60 2 0 {name=p4 lab=VDD}
C {iopin.sym} -700 700 2 0 {name=p5 lab=VSS}
N -700 450 -540 450 {lab=CK}
N -540 390 -540 450 {lab=CK}
N -540 450 -540 510 {lab=CK}
N -540 390 -520 390 {lab=CK}
N -540 510 -520 510 {lab=CK}
N -480 420 -480 450 {lab=CKB}
N -480 450 -480 480 {lab=CKB}
N -480 450 -400 450 {lab=CKB}
C {asap7/pfet.sym} -500 390 2 1 {name=NPC model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -480 390 2 0 {name=l1 lab=VDD}
C {lab_pin.sym} -480 360 2 0 {name=l2 lab=VDD}
C {asap7/nfet.sym} -500 510 0 0 {name=NNC model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -480 510 2 0 {name=l3 lab=VSS}
C {lab_pin.sym} -480 540 2 0 {name=l4 lab=VSS}
C {lab_wire.sym} -400 450 0 0 {name=l5 lab=CKB}
T {clock inverter} -560 560 0 0 0.2 0.2 {}
N -700 260 -280 260 {lab=D}
N -280 230 -280 260 {lab=D}
N -280 260 -180 260 {lab=D}
N -180 230 -180 260 {lab=D}
N -280 170 -280 140 {lab=M}
N -280 140 -180 140 {lab=M}
N -180 170 -180 140 {lab=M}
N -180 140 -100 140 {lab=M}
N -100 140 -40 140 {lab=M}
C {asap7/nfet.sym} -300 200 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -320 200 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} -280 200 2 0 {name=l7 lab=VSS}
C {asap7/pfet.sym} -200 200 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -220 200 0 0 {name=l8 lab=CK}
C {lab_pin.sym} -180 200 2 0 {name=l9 lab=VDD}
C {lab_wire.sym} -100 140 0 0 {name=l10 lab=M}
T {master input, open while CK is low} -320 290 0 0 0.2 0.2 {}
N -40 80 -40 140 {lab=M}
N -40 140 -40 200 {lab=M}
N -40 80 -20 80 {lab=M}
N -40 200 -20 200 {lab=M}
N 20 110 20 140 {lab=MB}
N 20 140 20 170 {lab=MB}
N 20 140 100 140 {lab=MB}
C {asap7/pfet.sym} 0 80 2 1 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 80 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 50 2 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 0 200 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 200 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 20 230 2 0 {name=l14 lab=VSS}
C {lab_wire.sym} 100 140 0 0 {name=l15 lab=MB}
N 100 140 100 260 {lab=MB}
N 100 260 100 390 {lab=MB}
N 100 260 220 260 {lab=MB}
N 220 230 220 260 {lab=MB}
N 220 260 320 260 {lab=MB}
N 320 230 320 260 {lab=MB}
N 220 170 220 140 {lab=S}
N 220 140 320 140 {lab=S}
N 320 170 320 140 {lab=S}
N 320 140 400 140 {lab=S}
N 400 140 460 140 {lab=S}
C {asap7/nfet.sym} 200 200 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 180 200 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 220 200 2 0 {name=l17 lab=VSS}
C {asap7/pfet.sym} 300 200 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 320 200 2 0 {name=l19 lab=VDD}
C {lab_wire.sym} 400 140 0 0 {name=l20 lab=S}
T {slave input, open while CK is high} 180 290 0 0 0.2 0.2 {}
N 460 80 460 140 {lab=S}
N 460 140 460 200 {lab=S}
N 460 80 480 80 {lab=S}
N 460 200 480 200 {lab=S}
N 520 110 520 140 {lab=Q}
N 520 140 520 170 {lab=Q}
N 520 140 600 140 {lab=Q}
N 600 140 760 140 {lab=Q}
C {asap7/pfet.sym} 500 80 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 520 80 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 520 50 2 0 {name=l22 lab=VDD}
C {asap7/nfet.sym} 500 200 0 0 {name=NN6 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 520 200 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 230 2 0 {name=l24 lab=VSS}
N 100 390 100 450 {lab=MB}
N 100 450 100 510 {lab=MB}
N 100 390 120 390 {lab=MB}
N 100 510 120 510 {lab=MB}
N 160 420 160 450 {lab=MF}
N 160 450 160 480 {lab=MF}
N 160 450 220 450 {lab=MF}
N 220 450 220 620 {lab=MF}
N 220 620 -30 620 {lab=MF}
N -30 620 -30 570 {lab=MF}
C {asap7/pfet.sym} 140 390 2 1 {name=NP3 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 390 2 0 {name=l25 lab=VDD}
C {lab_pin.sym} 160 360 2 0 {name=l26 lab=VDD}
C {asap7/nfet.sym} 140 510 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 510 2 0 {name=l27 lab=VSS}
C {lab_pin.sym} 160 540 2 0 {name=l28 lab=VSS}
C {lab_wire.sym} 220 450 0 0 {name=l29 lab=MF}
N -100 140 -100 450 {lab=M}
N -130 480 -130 450 {lab=M}
N -130 450 -100 450 {lab=M}
N -100 450 -30 450 {lab=M}
N -30 480 -30 450 {lab=M}
N -130 540 -130 570 {lab=MF}
N -130 570 -30 570 {lab=MF}
N -30 540 -30 570 {lab=MF}
C {asap7/nfet.sym} -150 510 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -170 510 0 0 {name=l30 lab=CK}
C {lab_pin.sym} -130 510 2 0 {name=l31 lab=VSS}
C {asap7/pfet.sym} -50 510 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -70 510 0 0 {name=l32 lab=CKB}
C {lab_pin.sym} -30 510 2 0 {name=l33 lab=VDD}
T {master keeper} -170 640 0 0 0.2 0.2 {}
N 600 140 600 390 {lab=Q}
N 600 390 600 450 {lab=Q}
N 600 450 600 510 {lab=Q}
N 600 390 620 390 {lab=Q}
N 600 510 620 510 {lab=Q}
N 660 420 660 450 {lab=SF}
N 660 450 660 480 {lab=SF}
N 660 450 720 450 {lab=SF}
N 720 450 720 620 {lab=SF}
N 720 620 470 620 {lab=SF}
N 470 620 470 570 {lab=SF}
C {asap7/pfet.sym} 640 390 2 1 {name=NP7 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 660 390 2 0 {name=l34 lab=VDD}
C {lab_pin.sym} 660 360 2 0 {name=l35 lab=VDD}
C {asap7/nfet.sym} 640 510 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 660 510 2 0 {name=l36 lab=VSS}
C {lab_pin.sym} 660 540 2 0 {name=l37 lab=VSS}
C {lab_wire.sym} 720 450 0 0 {name=l38 lab=SF}
N 400 140 400 450 {lab=S}
N 370 480 370 450 {lab=S}
N 370 450 400 450 {lab=S}
N 400 450 470 450 {lab=S}
N 470 480 470 450 {lab=S}
N 370 540 370 570 {lab=SF}
N 370 570 470 570 {lab=SF}
N 470 540 470 570 {lab=SF}
C {asap7/nfet.sym} 350 510 0 0 {name=NN8 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 330 510 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 370 510 2 0 {name=l40 lab=VSS}
C {asap7/pfet.sym} 450 510 0 0 {name=NP8 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 430 510 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 470 510 2 0 {name=l42 lab=VDD}
T {slave keeper} 340 640 0 0 0.2 0.2 {}
C {capa.sym} -500 800 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -500 770 0 0 {name=l43 lab=CKB}
C {lab_pin.sym} -500 830 0 0 {name=l44 lab=VSS}
C {capa.sym} -380 800 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -380 770 0 0 {name=l45 lab=M}
C {lab_pin.sym} -380 830 0 0 {name=l46 lab=VSS}
C {capa.sym} -260 800 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -260 770 0 0 {name=l47 lab=MB}
C {lab_pin.sym} -260 830 0 0 {name=l48 lab=VSS}
C {capa.sym} -140 800 0 0 {name=C4 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -140 770 0 0 {name=l49 lab=MF}
C {lab_pin.sym} -140 830 0 0 {name=l50 lab=VSS}
C {capa.sym} -20 800 0 0 {name=C5 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -20 770 0 0 {name=l51 lab=S}
C {lab_pin.sym} -20 830 0 0 {name=l52 lab=VSS}
C {capa.sym} 100 800 0 0 {name=C6 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 100 770 0 0 {name=l53 lab=SF}
C {lab_pin.sym} 100 830 0 0 {name=l54 lab=VSS}
T {wire loads} -520 860 0 0 0.2 0.2 {}
