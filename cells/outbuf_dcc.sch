v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty corrector stage: fast rise, slow fall, switched MOS capacitors on Y} -500 -420 0 0 0.4 0.4 {}
T {A unit loads Y when its C pin is high (source and drain pulled to VSS, channel inverted)
and barely when low (source and drain at VDD). Every node is driven in either state.} -500 -380 0 0 0.2 0.2 {}
N -500 -300 20 -300 {lab=VDD}
N 20 -300 20 -150 {lab=VDD}
N -500 -30 -60 -30 {lab=A}
N -60 -120 -60 -30 {lab=A}
N -60 -30 -60 60 {lab=A}
N -60 -120 -20 -120 {lab=A}
N -60 60 -20 60 {lab=A}
N 20 -90 20 -30 {lab=Y}
N 20 -30 20 30 {lab=Y}
N 20 90 20 120 {lab=S}
N 20 180 20 400 {lab=VSS}
N -500 400 20 400 {lab=VSS}
N 20 -30 220 -30 {lab=Y}
N 220 -30 470 -30 {lab=Y}
N 470 -30 720 -30 {lab=Y}
N 720 -30 970 -30 {lab=Y}
N 970 -30 1220 -30 {lab=Y}
N 1220 -30 1470 -30 {lab=Y}
N 1470 -30 1800 -30 {lab=Y}
C {ipin.sym} -500 -30 0 0 {name=p1 lab=A}
C {opin.sym} 1800 -30 0 0 {name=p2 lab=Y}
C {asap7/pfet.sym} 0 -120 2 1 {name=NP model=pmos_lvt l=20n nfin=16 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l1 lab=VDD}
T {16 fins: the rise stays short
with every unit on} -240 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 60 0 0 {name=NN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 60 2 0 {name=l2 lab=VSS}
T {2 fins: weak at ss where the
units shrink, strong at ff where
they grow, so a step holds over
the corners} -260 70 0 0 0.2 0.2 {}
C {res.sym} 20 150 0 0 {name=RD value="\{0.8k*rspread\}" m=1}
T {adds a share of the fall
that follows rspread} 60 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 2 0 {name=l5 lab=S}
C {capa.sym} -160 300 0 0 {name=CS m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -160 270 0 0 {name=l3 lab=S}
C {lab_pin.sym} -160 330 0 0 {name=l4 lab=VSS}
N 220 -30 220 60 {lab=Y}
N 220 60 240 60 {lab=Y}
C {asap7/nfet.sym} 260 60 0 0 {name=NC0 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 280 60 2 0 {name=l10 lab=VSS}
N 280 30 310 30 {lab=P0}
N 280 90 310 90 {lab=P0}
N 310 30 310 90 {lab=P0}
N 310 90 310 210 {lab=P0}
N 310 210 380 210 {lab=P0}
C {lab_pin.sym} 310 210 0 0 {name=l17 lab=P0}
C {asap7/pfet.sym} 360 150 2 1 {name=NQ0 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 380 120 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 380 150 2 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 360 270 0 0 {name=NS0 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 380 300 2 0 {name=l13 lab=VSS}
C {lab_pin.sym} 380 270 2 0 {name=l14 lab=VSS}
N 380 180 380 210 {lab=P0}
N 380 210 380 240 {lab=P0}
N 340 150 340 270 {lab=C0}
N 340 270 340 450 {lab=C0}
C {ipin.sym} 340 450 3 0 {name=p5 lab=C0}
C {capa.sym} 440 360 0 0 {name=CP0 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 440 330 0 0 {name=l15 lab=P0}
C {lab_pin.sym} 440 390 0 0 {name=l16 lab=VSS}
T {unit: 4-fin MOS capacitor,
about 0.35 % of duty at 4.5 GHz} 230 -40 0 0 0.2 0.2 {}
T {switch pair,
sized to the unit} 390 200 0 0 0.2 0.2 {}
N 470 -30 470 60 {lab=Y}
N 470 60 490 60 {lab=Y}
C {asap7/nfet.sym} 510 60 0 0 {name=NC1 model=nmos_lvt l=20n nfin=4 nf=1 m=2}
C {lab_pin.sym} 530 60 2 0 {name=l20 lab=VSS}
N 530 30 560 30 {lab=P1}
N 530 90 560 90 {lab=P1}
N 560 30 560 90 {lab=P1}
N 560 90 560 210 {lab=P1}
N 560 210 630 210 {lab=P1}
C {lab_pin.sym} 560 210 0 0 {name=l27 lab=P1}
C {asap7/pfet.sym} 610 150 2 1 {name=NQ1 model=pmos_lvt l=20n nfin=1 nf=1 m=2}
C {lab_pin.sym} 630 120 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 630 150 2 0 {name=l22 lab=VDD}
C {asap7/nfet.sym} 610 270 0 0 {name=NS1 model=nmos_lvt l=20n nfin=2 nf=1 m=2}
C {lab_pin.sym} 630 300 2 0 {name=l23 lab=VSS}
C {lab_pin.sym} 630 270 2 0 {name=l24 lab=VSS}
N 630 180 630 210 {lab=P1}
N 630 210 630 240 {lab=P1}
N 590 150 590 270 {lab=C1}
N 590 270 590 450 {lab=C1}
C {ipin.sym} 590 450 3 0 {name=p6 lab=C1}
C {capa.sym} 690 360 0 0 {name=CP1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 690 330 0 0 {name=l25 lab=P1}
C {lab_pin.sym} 690 390 0 0 {name=l26 lab=VSS}
T {weight 2} 500 -10 0 0 0.2 0.2 {}
N 720 -30 720 60 {lab=Y}
N 720 60 740 60 {lab=Y}
C {asap7/nfet.sym} 760 60 0 0 {name=NC2 model=nmos_lvt l=20n nfin=4 nf=1 m=4}
C {lab_pin.sym} 780 60 2 0 {name=l30 lab=VSS}
N 780 30 810 30 {lab=P2}
N 780 90 810 90 {lab=P2}
N 810 30 810 90 {lab=P2}
N 810 90 810 210 {lab=P2}
N 810 210 880 210 {lab=P2}
C {lab_pin.sym} 810 210 0 0 {name=l37 lab=P2}
C {asap7/pfet.sym} 860 150 2 1 {name=NQ2 model=pmos_lvt l=20n nfin=1 nf=1 m=4}
C {lab_pin.sym} 880 120 2 0 {name=l31 lab=VDD}
C {lab_pin.sym} 880 150 2 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 860 270 0 0 {name=NS2 model=nmos_lvt l=20n nfin=2 nf=1 m=4}
C {lab_pin.sym} 880 300 2 0 {name=l33 lab=VSS}
C {lab_pin.sym} 880 270 2 0 {name=l34 lab=VSS}
N 880 180 880 210 {lab=P2}
N 880 210 880 240 {lab=P2}
N 840 150 840 270 {lab=C2}
N 840 270 840 450 {lab=C2}
C {ipin.sym} 840 450 3 0 {name=p7 lab=C2}
C {capa.sym} 940 360 0 0 {name=CP2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 940 330 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 940 390 0 0 {name=l36 lab=VSS}
T {weight 4} 750 -10 0 0 0.2 0.2 {}
N 970 -30 970 60 {lab=Y}
N 970 60 990 60 {lab=Y}
C {asap7/nfet.sym} 1010 60 0 0 {name=NC3 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 1030 60 2 0 {name=l40 lab=VSS}
N 1030 30 1060 30 {lab=P3}
N 1030 90 1060 90 {lab=P3}
N 1060 30 1060 90 {lab=P3}
N 1060 90 1060 210 {lab=P3}
N 1060 210 1130 210 {lab=P3}
C {lab_pin.sym} 1060 210 0 0 {name=l47 lab=P3}
C {asap7/pfet.sym} 1110 150 2 1 {name=NQ3 model=pmos_lvt l=20n nfin=1 nf=1 m=8}
C {lab_pin.sym} 1130 120 2 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1130 150 2 0 {name=l42 lab=VDD}
C {asap7/nfet.sym} 1110 270 0 0 {name=NS3 model=nmos_lvt l=20n nfin=2 nf=1 m=8}
C {lab_pin.sym} 1130 300 2 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1130 270 2 0 {name=l44 lab=VSS}
N 1130 180 1130 210 {lab=P3}
N 1130 210 1130 240 {lab=P3}
N 1090 150 1090 270 {lab=C3}
N 1090 270 1090 450 {lab=C3}
C {ipin.sym} 1090 450 3 0 {name=p8 lab=C3}
C {capa.sym} 1190 360 0 0 {name=CP3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1190 330 0 0 {name=l45 lab=P3}
C {lab_pin.sym} 1190 390 0 0 {name=l46 lab=VSS}
T {weight 8} 1000 -10 0 0 0.2 0.2 {}
N 1220 -30 1220 60 {lab=Y}
N 1220 60 1240 60 {lab=Y}
C {asap7/nfet.sym} 1260 60 0 0 {name=NC4 model=nmos_lvt l=20n nfin=4 nf=1 m=16}
C {lab_pin.sym} 1280 60 2 0 {name=l50 lab=VSS}
N 1280 30 1310 30 {lab=P4}
N 1280 90 1310 90 {lab=P4}
N 1310 30 1310 90 {lab=P4}
N 1310 90 1310 210 {lab=P4}
N 1310 210 1380 210 {lab=P4}
C {lab_pin.sym} 1310 210 0 0 {name=l57 lab=P4}
C {asap7/pfet.sym} 1360 150 2 1 {name=NQ4 model=pmos_lvt l=20n nfin=1 nf=1 m=16}
C {lab_pin.sym} 1380 120 2 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1380 150 2 0 {name=l52 lab=VDD}
C {asap7/nfet.sym} 1360 270 0 0 {name=NS4 model=nmos_lvt l=20n nfin=2 nf=1 m=16}
C {lab_pin.sym} 1380 300 2 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1380 270 2 0 {name=l54 lab=VSS}
N 1380 180 1380 210 {lab=P4}
N 1380 210 1380 240 {lab=P4}
N 1340 150 1340 270 {lab=C4}
N 1340 270 1340 450 {lab=C4}
C {ipin.sym} 1340 450 3 0 {name=p9 lab=C4}
C {capa.sym} 1440 360 0 0 {name=CP4 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1440 330 0 0 {name=l55 lab=P4}
C {lab_pin.sym} 1440 390 0 0 {name=l56 lab=VSS}
T {weight 16} 1250 -10 0 0 0.2 0.2 {}
N 1470 -30 1470 60 {lab=Y}
N 1470 60 1490 60 {lab=Y}
C {asap7/nfet.sym} 1510 60 0 0 {name=NC5 model=nmos_lvt l=20n nfin=4 nf=1 m=10}
C {lab_pin.sym} 1530 60 2 0 {name=l60 lab=VSS}
N 1530 30 1560 30 {lab=P5}
N 1530 90 1560 90 {lab=P5}
N 1560 30 1560 90 {lab=P5}
N 1560 90 1560 210 {lab=P5}
N 1560 210 1630 210 {lab=P5}
C {lab_pin.sym} 1560 210 0 0 {name=l67 lab=P5}
C {asap7/pfet.sym} 1610 150 2 1 {name=NQ5 model=pmos_lvt l=20n nfin=1 nf=1 m=10}
C {lab_pin.sym} 1630 120 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1630 150 2 0 {name=l62 lab=VDD}
C {asap7/nfet.sym} 1610 270 0 0 {name=NS5 model=nmos_lvt l=20n nfin=2 nf=1 m=10}
C {lab_pin.sym} 1630 300 2 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1630 270 2 0 {name=l64 lab=VSS}
N 1630 180 1630 210 {lab=P5}
N 1630 210 1630 240 {lab=P5}
N 1590 150 1590 270 {lab=OFS}
N 1590 270 1590 450 {lab=OFS}
C {ipin.sym} 1590 450 3 0 {name=p10 lab=OFS}
C {capa.sym} 1690 360 0 0 {name=CP5 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1690 330 0 0 {name=l65 lab=P5}
C {lab_pin.sym} 1690 390 0 0 {name=l66 lab=VSS}
T {offset units, weight 10: on in the
first stage, off in the second} 1490 -90 0 0 0.2 0.2 {}
C {iopin.sym} -500 -300 2 0 {name=p11 lab=VDD}
C {iopin.sym} -500 400 2 0 {name=p12 lab=VSS}
