v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master, 2 fins,
open while CK low} 240 -190 0 0 0.2 0.2 {}
T {weak keeper, 1 fin} 700 130 0 0 0.2 0.2 {}
T {slave, 2 fins,
open while CK high} 1220 -190 0 0 0.2 0.2 {}
T {weak keeper, 1 fin} 1620 130 0 0 0.2 0.2 {}
T {wire loads} 380 580 0 0 0.2 0.2 {}
N -300 -280 20 -280 {lab=VDD}
N 20 -280 540 -280 {lab=VDD}
N 540 -280 740 -280 {lab=VDD}
N 740 -280 1460 -280 {lab=VDD}
N 1460 -280 1660 -280 {lab=VDD}
N -300 280 20 280 {lab=VSS}
N 20 280 540 280 {lab=VSS}
N 540 280 740 280 {lab=VSS}
N 740 280 1460 280 {lab=VSS}
N 1460 280 1660 280 {lab=VSS}
N -60 -380 220 -380 {lab=CK}
N 220 -380 1780 -380 {lab=CK}
N 140 -340 860 -340 {lab=CKB}
N 860 -340 1140 -340 {lab=CKB}
N 140 340 220 340 {lab=CKB}
N 220 340 1780 340 {lab=CKB}
N -60 380 860 380 {lab=CK}
N 860 380 1140 380 {lab=CK}
N 20 -280 20 -90 {lab=VDD}
N 20 90 20 280 {lab=VSS}
N 20 -30 20 0 {lab=CKB}
N 20 0 20 30 {lab=CKB}
N 20 0 140 0 {lab=CKB}
N 140 -340 140 0 {lab=CKB}
N 140 0 140 340 {lab=CKB}
N -300 0 -60 0 {lab=CK}
N -60 -60 -60 0 {lab=CK}
N -60 0 -60 60 {lab=CK}
N -60 -60 -20 -60 {lab=CK}
N -60 60 -20 60 {lab=CK}
N -60 -380 -60 -60 {lab=CK}
N -60 60 -60 380 {lab=CK}
N -300 200 180 200 {lab=D}
N 180 200 180 0 {lab=D}
N 180 0 280 0 {lab=D}
N 280 -30 280 0 {lab=D}
N 280 0 280 30 {lab=D}
N 280 -90 280 -120 {lab=M}
N 280 -120 400 -120 {lab=M}
N 400 -120 400 0 {lab=M}
N 400 0 400 120 {lab=M}
N 400 120 280 120 {lab=M}
N 280 120 280 90 {lab=M}
N 400 -200 400 -120 {lab=M}
N 240 -60 220 -60 {lab=CK}
N 220 -60 220 -380 {lab=CK}
N 240 60 220 60 {lab=CKB}
N 220 60 220 340 {lab=CKB}
N 400 0 460 0 {lab=M}
N 460 -60 460 0 {lab=M}
N 460 0 460 60 {lab=M}
N 460 -60 500 -60 {lab=M}
N 460 60 500 60 {lab=M}
N 540 -280 540 -90 {lab=VDD}
N 540 90 540 280 {lab=VSS}
N 540 -30 540 0 {lab=MB}
N 540 0 540 30 {lab=MB}
N 540 0 600 0 {lab=MB}
N 600 0 660 0 {lab=MB}
N 660 -60 660 0 {lab=MB}
N 660 0 660 60 {lab=MB}
N 660 -60 700 -60 {lab=MB}
N 660 60 700 60 {lab=MB}
N 600 0 600 200 {lab=MB}
N 600 200 1100 200 {lab=MB}
N 1100 200 1100 0 {lab=MB}
N 1100 0 1200 0 {lab=MB}
N 740 -280 740 -90 {lab=VDD}
N 740 90 740 280 {lab=VSS}
N 740 -30 740 0 {lab=MF}
N 740 0 740 30 {lab=MF}
N 740 0 920 0 {lab=MF}
N 920 -30 920 0 {lab=MF}
N 920 0 920 30 {lab=MF}
N 920 -90 920 -120 {lab=M}
N 920 -120 1040 -120 {lab=M}
N 1040 -120 1040 120 {lab=M}
N 1040 120 920 120 {lab=M}
N 920 120 920 90 {lab=M}
N 1040 -200 1040 -120 {lab=M}
N 400 -200 1040 -200 {lab=M}
N 880 -60 860 -60 {lab=CKB}
N 860 -60 860 -340 {lab=CKB}
N 880 60 860 60 {lab=CK}
N 860 60 860 380 {lab=CK}
N 1200 -30 1200 0 {lab=MB}
N 1200 0 1200 30 {lab=MB}
N 1200 -90 1200 -120 {lab=S}
N 1200 -120 1320 -120 {lab=S}
N 1320 -120 1320 0 {lab=S}
N 1320 0 1320 120 {lab=S}
N 1320 120 1200 120 {lab=S}
N 1200 120 1200 90 {lab=S}
N 1320 -200 1320 -120 {lab=S}
N 1160 -60 1140 -60 {lab=CKB}
N 1140 -60 1140 -340 {lab=CKB}
N 1160 60 1140 60 {lab=CK}
N 1140 60 1140 380 {lab=CK}
N 1320 0 1380 0 {lab=S}
N 1380 -60 1380 0 {lab=S}
N 1380 0 1380 60 {lab=S}
N 1380 -60 1420 -60 {lab=S}
N 1380 60 1420 60 {lab=S}
N 1460 -280 1460 -90 {lab=VDD}
N 1460 90 1460 280 {lab=VSS}
N 1460 -30 1460 0 {lab=Q}
N 1460 0 1460 30 {lab=Q}
N 1460 0 1520 0 {lab=Q}
N 1520 0 1580 0 {lab=Q}
N 1520 0 1520 200 {lab=Q}
N 1520 200 2100 200 {lab=Q}
N 1580 -60 1580 0 {lab=Q}
N 1580 0 1580 60 {lab=Q}
N 1580 -60 1620 -60 {lab=Q}
N 1580 60 1620 60 {lab=Q}
N 1660 -280 1660 -90 {lab=VDD}
N 1660 90 1660 280 {lab=VSS}
N 1660 -30 1660 0 {lab=SF}
N 1660 0 1660 30 {lab=SF}
N 1660 0 1840 0 {lab=SF}
N 1840 -30 1840 0 {lab=SF}
N 1840 0 1840 30 {lab=SF}
N 1840 -90 1840 -120 {lab=S}
N 1840 -120 1960 -120 {lab=S}
N 1960 -120 1960 120 {lab=S}
N 1960 120 1840 120 {lab=S}
N 1840 120 1840 90 {lab=S}
N 1960 -200 1960 -120 {lab=S}
N 1320 -200 1960 -200 {lab=S}
N 1800 -60 1780 -60 {lab=CK}
N 1780 -60 1780 -380 {lab=CK}
N 1800 60 1780 60 {lab=CKB}
N 1780 60 1780 340 {lab=CKB}
C {ipin.sym} -300 200 0 0 {name=p1 lab=D}
C {ipin.sym} -300 0 0 0 {name=p2 lab=CK}
C {opin.sym} 2100 200 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -280 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 280 2 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 60 0 0 {name=NNC model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 60 2 0 {name=l1 lab=VSS}
C {asap7/pfet.sym} 0 -60 2 1 {name=NPC model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -60 2 0 {name=l2 lab=VDD}
C {asap7/nfet.sym} 260 60 2 1 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 280 60 2 0 {name=l3 lab=VSS}
C {asap7/pfet.sym} 260 -60 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 280 -60 2 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 520 60 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 540 60 2 0 {name=l5 lab=VSS}
C {asap7/pfet.sym} 520 -60 2 1 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 540 -60 2 0 {name=l6 lab=VDD}
C {asap7/nfet.sym} 720 60 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 60 2 0 {name=l7 lab=VSS}
C {asap7/pfet.sym} 720 -60 2 1 {name=NP3 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 740 -60 2 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 900 60 2 1 {name=NN4 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 920 60 2 0 {name=l9 lab=VSS}
C {asap7/pfet.sym} 900 -60 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 920 -60 2 0 {name=l10 lab=VDD}
C {asap7/nfet.sym} 1180 60 2 1 {name=NN5 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1200 60 2 0 {name=l11 lab=VSS}
C {asap7/pfet.sym} 1180 -60 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1200 -60 2 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 1440 60 0 0 {name=NN6 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1460 60 2 0 {name=l13 lab=VSS}
C {asap7/pfet.sym} 1440 -60 2 1 {name=NP6 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1460 -60 2 0 {name=l14 lab=VDD}
C {asap7/nfet.sym} 1640 60 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1660 60 2 0 {name=l15 lab=VSS}
C {asap7/pfet.sym} 1640 -60 2 1 {name=NP7 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1660 -60 2 0 {name=l16 lab=VDD}
C {asap7/nfet.sym} 1820 60 2 1 {name=NN8 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1840 60 2 0 {name=l17 lab=VSS}
C {asap7/pfet.sym} 1820 -60 0 0 {name=NP8 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1840 -60 2 0 {name=l18 lab=VDD}
C {lab_wire.sym} 80 0 0 0 {name=l19 lab=CKB}
C {lab_wire.sym} 430 0 0 0 {name=l20 lab=M}
C {lab_wire.sym} 570 0 0 0 {name=l21 lab=MB}
C {lab_wire.sym} 800 0 0 0 {name=l22 lab=MF}
C {lab_wire.sym} 1350 0 0 0 {name=l23 lab=S}
C {lab_wire.sym} 1750 0 0 0 {name=l24 lab=SF}
C {capa.sym} 400 500 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 400 470 0 0 {name=l25 lab=CKB}
C {lab_pin.sym} 400 530 0 0 {name=l26 lab=VSS}
C {capa.sym} 600 500 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 600 470 0 0 {name=l27 lab=M}
C {lab_pin.sym} 600 530 0 0 {name=l28 lab=VSS}
C {capa.sym} 800 500 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 800 470 0 0 {name=l29 lab=MB}
C {lab_pin.sym} 800 530 0 0 {name=l30 lab=VSS}
C {capa.sym} 1000 500 0 0 {name=C4 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1000 470 0 0 {name=l31 lab=MF}
C {lab_pin.sym} 1000 530 0 0 {name=l32 lab=VSS}
C {capa.sym} 1200 500 0 0 {name=C5 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1200 470 0 0 {name=l33 lab=S}
C {lab_pin.sym} 1200 530 0 0 {name=l34 lab=VSS}
C {capa.sym} 1400 500 0 0 {name=C6 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 470 0 0 {name=l35 lab=SF}
C {lab_pin.sym} 1400 530 0 0 {name=l36 lab=VSS}
