v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=CK}
C {opin.sym} -200 80 0 0 {name=p3 lab=Q}
C {opin.sym} -200 120 0 0 {name=p4 lab=QB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 120 0 0 0 {name=Ng1n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l1 lab=g1}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=g4}
C {lab_pin.sym} 140 30 0 0 {name=l3 lab=g1s1}
C {lab_pin.sym} 140 0 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 320 0 0 0 {name=Ng1n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l5 lab=g1s1}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 340 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 520 0 0 0 {name=Ng1p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=g1}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=g4}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {asap7/pfet.sym} 720 0 0 0 {name=Ng1p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 -30 0 0 {name=l13 lab=g1}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=g2}
C {lab_pin.sym} 740 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 740 0 0 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 120 160 0 0 {name=Ng2n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 130 0 0 {name=l17 lab=g2}
C {lab_pin.sym} 100 160 0 0 {name=l18 lab=g1}
C {lab_pin.sym} 140 190 0 0 {name=l19 lab=g2s1}
C {lab_pin.sym} 140 160 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 320 160 0 0 {name=Ng2n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 130 0 0 {name=l21 lab=g2s1}
C {lab_pin.sym} 300 160 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 340 190 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 160 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 520 160 0 0 {name=Ng2p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 130 0 0 {name=l25 lab=g2}
C {lab_pin.sym} 500 160 0 0 {name=l26 lab=g1}
C {lab_pin.sym} 540 190 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 540 160 0 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 720 160 0 0 {name=Ng2p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 130 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 700 160 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 740 190 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 740 160 0 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 120 320 0 0 {name=Ng3n1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 140 290 0 0 {name=l33 lab=g3}
C {lab_pin.sym} 100 320 0 0 {name=l34 lab=g2}
C {lab_pin.sym} 140 350 0 0 {name=l35 lab=g3s1}
C {lab_pin.sym} 140 320 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 320 320 0 0 {name=Ng3n2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 340 290 0 0 {name=l37 lab=g3s1}
C {lab_pin.sym} 300 320 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 340 350 0 0 {name=l39 lab=g3s2}
C {lab_pin.sym} 340 320 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 520 320 0 0 {name=Ng3n3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 540 290 0 0 {name=l41 lab=g3s2}
C {lab_pin.sym} 500 320 0 0 {name=l42 lab=g4}
C {lab_pin.sym} 540 350 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l44 lab=VSS}
C {asap7/pfet.sym} 720 320 0 0 {name=Ng3p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 290 0 0 {name=l45 lab=g3}
C {lab_pin.sym} 700 320 0 0 {name=l46 lab=g2}
C {lab_pin.sym} 740 350 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 740 320 0 0 {name=l48 lab=VDD}
C {asap7/pfet.sym} 120 480 0 0 {name=Ng3p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 450 0 0 {name=l49 lab=g3}
C {lab_pin.sym} 100 480 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 140 510 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 140 480 0 0 {name=l52 lab=VDD}
C {asap7/pfet.sym} 320 480 0 0 {name=Ng3p3 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 450 0 0 {name=l53 lab=g3}
C {lab_pin.sym} 300 480 0 0 {name=l54 lab=g4}
C {lab_pin.sym} 340 510 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 340 480 0 0 {name=l56 lab=VDD}
C {asap7/nfet.sym} 520 480 0 0 {name=Ng4n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 450 0 0 {name=l57 lab=g4}
C {lab_pin.sym} 500 480 0 0 {name=l58 lab=g3}
C {lab_pin.sym} 540 510 0 0 {name=l59 lab=g4s1}
C {lab_pin.sym} 540 480 0 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 720 480 0 0 {name=Ng4n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 450 0 0 {name=l61 lab=g4s1}
C {lab_pin.sym} 700 480 0 0 {name=l62 lab=D}
C {lab_pin.sym} 740 510 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 740 480 0 0 {name=l64 lab=VSS}
C {asap7/pfet.sym} 120 640 0 0 {name=Ng4p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 610 0 0 {name=l65 lab=g4}
C {lab_pin.sym} 100 640 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 140 670 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 140 640 0 0 {name=l68 lab=VDD}
C {asap7/pfet.sym} 320 640 0 0 {name=Ng4p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 610 0 0 {name=l69 lab=g4}
C {lab_pin.sym} 300 640 0 0 {name=l70 lab=D}
C {lab_pin.sym} 340 670 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 340 640 0 0 {name=l72 lab=VDD}
C {asap7/nfet.sym} 520 640 0 0 {name=Nqn1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 610 0 0 {name=l73 lab=Q}
C {lab_pin.sym} 500 640 0 0 {name=l74 lab=g2}
C {lab_pin.sym} 540 670 0 0 {name=l75 lab=qs1}
C {lab_pin.sym} 540 640 0 0 {name=l76 lab=VSS}
C {asap7/nfet.sym} 720 640 0 0 {name=Nqn2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 610 0 0 {name=l77 lab=qs1}
C {lab_pin.sym} 700 640 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 740 670 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 740 640 0 0 {name=l80 lab=VSS}
C {asap7/pfet.sym} 120 800 0 0 {name=Nqp1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 770 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 100 800 0 0 {name=l82 lab=g2}
C {lab_pin.sym} 140 830 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 140 800 0 0 {name=l84 lab=VDD}
C {asap7/pfet.sym} 320 800 0 0 {name=Nqp2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 770 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 300 800 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 340 830 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 340 800 0 0 {name=l88 lab=VDD}
C {asap7/nfet.sym} 520 800 0 0 {name=Nqbn1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 770 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 500 800 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 540 830 0 0 {name=l91 lab=qbs1}
C {lab_pin.sym} 540 800 0 0 {name=l92 lab=VSS}
C {asap7/nfet.sym} 720 800 0 0 {name=Nqbn2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 770 0 0 {name=l93 lab=qbs1}
C {lab_pin.sym} 700 800 0 0 {name=l94 lab=g3}
C {lab_pin.sym} 740 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 740 800 0 0 {name=l96 lab=VSS}
C {asap7/pfet.sym} 120 960 0 0 {name=Nqbp1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 930 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 100 960 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 140 990 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 140 960 0 0 {name=l100 lab=VDD}
C {asap7/pfet.sym} 320 960 0 0 {name=Nqbp2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 930 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 300 960 0 0 {name=l102 lab=g3}
C {lab_pin.sym} 340 990 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l104 lab=VDD}
C {capa.sym} 120 1200 0 0 {name=Cg1s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 120 1170 0 0 {name=l105 lab=g1s1}
C {lab_pin.sym} 120 1230 0 0 {name=l106 lab=VSS}
C {capa.sym} 240 1200 0 0 {name=Cg2s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 240 1170 0 0 {name=l107 lab=g2s1}
C {lab_pin.sym} 240 1230 0 0 {name=l108 lab=VSS}
C {capa.sym} 360 1200 0 0 {name=Cg3s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 360 1170 0 0 {name=l109 lab=g3s1}
C {lab_pin.sym} 360 1230 0 0 {name=l110 lab=VSS}
C {capa.sym} 480 1200 0 0 {name=Cg3s2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 480 1170 0 0 {name=l111 lab=g3s2}
C {lab_pin.sym} 480 1230 0 0 {name=l112 lab=VSS}
C {capa.sym} 600 1200 0 0 {name=Cg4s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l113 lab=g4s1}
C {lab_pin.sym} 600 1230 0 0 {name=l114 lab=VSS}
C {capa.sym} 720 1200 0 0 {name=Cqs1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l115 lab=qs1}
C {lab_pin.sym} 720 1230 0 0 {name=l116 lab=VSS}
C {capa.sym} 840 1200 0 0 {name=Cqbs1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 840 1170 0 0 {name=l117 lab=qbs1}
C {lab_pin.sym} 840 1230 0 0 {name=l118 lab=VSS}
C {capa.sym} 960 1200 0 0 {name=Cg1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 960 1170 0 0 {name=l119 lab=g1}
C {lab_pin.sym} 960 1230 0 0 {name=l120 lab=VSS}
C {capa.sym} 1080 1200 0 0 {name=Cg2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1080 1170 0 0 {name=l121 lab=g2}
C {lab_pin.sym} 1080 1230 0 0 {name=l122 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=Cg3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l123 lab=g3}
C {lab_pin.sym} 1200 1230 0 0 {name=l124 lab=VSS}
C {capa.sym} 1320 1200 0 0 {name=Cg4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1320 1170 0 0 {name=l125 lab=g4}
C {lab_pin.sym} 1320 1230 0 0 {name=l126 lab=VSS}
T {One fin a device is enough at 100 MHz} -200 1320 0 0 0.3 0.3 {}
T {The three-input gate g3 gets two fins in its stack} -200 1350 0 0 0.3 0.3 {}
