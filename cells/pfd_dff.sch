v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One fin a device is enough at 100 MHz} -400 -560 0 0 0.25 0.25 {}
T {g1} 20 -440 0 0 0.3 0.3 {}
T {g2} 420 -440 0 0 0.3 0.3 {}
T {g3} 820 -440 0 0 0.3 0.3 {}
T {The three-input gate g3 gets two fins in its stack} 880 -440 0 0 0.2 0.2 {}
T {g4} 1320 -440 0 0 0.3 0.3 {}
T {Q latch} 1720 -440 0 0 0.3 0.3 {}
T {QB latch} 2120 -440 0 0 0.3 0.3 {}
N -400 -280 20 -280 {lab=VDD}
N 20 -280 140 -280 {lab=VDD}
N 140 -280 420 -280 {lab=VDD}
N 420 -280 540 -280 {lab=VDD}
N 540 -280 820 -280 {lab=VDD}
N 820 -280 940 -280 {lab=VDD}
N 940 -280 1060 -280 {lab=VDD}
N 1060 -280 1320 -280 {lab=VDD}
N 1320 -280 1440 -280 {lab=VDD}
N 1440 -280 1720 -280 {lab=VDD}
N 1720 -280 1840 -280 {lab=VDD}
N 1840 -280 2120 -280 {lab=VDD}
N 2120 -280 2240 -280 {lab=VDD}
N -400 280 20 280 {lab=VSS}
N 20 280 80 280 {lab=VSS}
N 80 280 180 280 {lab=VSS}
N 180 280 420 280 {lab=VSS}
N 420 280 480 280 {lab=VSS}
N 480 280 580 280 {lab=VSS}
N 580 280 820 280 {lab=VSS}
N 820 280 880 280 {lab=VSS}
N 880 280 960 280 {lab=VSS}
N 960 280 1100 280 {lab=VSS}
N 1100 280 1320 280 {lab=VSS}
N 1320 280 1380 280 {lab=VSS}
N 1380 280 1480 280 {lab=VSS}
N 1480 280 1720 280 {lab=VSS}
N 1720 280 1780 280 {lab=VSS}
N 1780 280 2120 280 {lab=VSS}
N 2120 280 2180 280 {lab=VSS}
N 220 -320 340 -320 {lab=g1}
N 1140 -320 1240 -320 {lab=g3}
N 1240 -320 2000 -320 {lab=g3}
N -60 -360 660 -360 {lab=g4}
N 660 -360 1520 -360 {lab=g4}
N 1600 -360 2320 -360 {lab=QB}
N 2320 -360 2500 -360 {lab=QB}
N -100 320 620 320 {lab=g2}
N 620 320 740 320 {lab=g2}
N 740 320 1640 320 {lab=g2}
N -400 360 300 360 {lab=CK}
N 300 360 700 360 {lab=CK}
N 1920 360 2040 360 {lab=Q}
N 2040 360 2500 360 {lab=Q}
N -400 400 1200 400 {lab=D}
N 20 -280 20 -150 {lab=VDD}
N 140 -280 140 -150 {lab=VDD}
N 20 -90 20 -60 {lab=g1}
N 140 -90 140 -60 {lab=g1}
N 20 -60 140 -60 {lab=g1}
N 20 -60 20 -30 {lab=g1}
N 140 -60 180 -60 {lab=g1}
N 180 -60 220 -60 {lab=g1}
N 220 -60 220 -320 {lab=g1}
N 180 0 180 280 {lab=VSS}
N 20 30 20 50 {lab=g1s1}
N 20 50 20 70 {lab=g1s1}
N 20 50 80 50 {lab=g1s1}
N 80 110 80 280 {lab=VSS}
N 20 130 20 280 {lab=VSS}
N -60 -120 -20 -120 {lab=g4}
N -60 0 -20 0 {lab=g4}
N -60 -120 -60 0 {lab=g4}
N -60 -120 -60 -360 {lab=g4}
N -100 100 -20 100 {lab=g2}
N -100 -200 -100 100 {lab=g2}
N -100 -200 80 -200 {lab=g2}
N 80 -200 80 -120 {lab=g2}
N 80 -120 100 -120 {lab=g2}
N -100 100 -100 320 {lab=g2}
N 420 -280 420 -150 {lab=VDD}
N 540 -280 540 -150 {lab=VDD}
N 420 -90 420 -60 {lab=g2}
N 540 -90 540 -60 {lab=g2}
N 420 -60 540 -60 {lab=g2}
N 420 -60 420 -30 {lab=g2}
N 540 -60 580 -60 {lab=g2}
N 580 -60 620 -60 {lab=g2}
N 620 -60 620 320 {lab=g2}
N 580 0 580 280 {lab=VSS}
N 420 30 420 50 {lab=g2s1}
N 420 50 420 70 {lab=g2s1}
N 420 50 480 50 {lab=g2s1}
N 480 110 480 280 {lab=VSS}
N 420 130 420 280 {lab=VSS}
N 340 -120 380 -120 {lab=g1}
N 340 0 380 0 {lab=g1}
N 340 -120 340 0 {lab=g1}
N 340 -120 340 -320 {lab=g1}
N 300 100 380 100 {lab=CK}
N 300 -200 300 100 {lab=CK}
N 300 -200 480 -200 {lab=CK}
N 480 -200 480 -120 {lab=CK}
N 480 -120 500 -120 {lab=CK}
N 300 100 300 360 {lab=CK}
N 820 -280 820 -150 {lab=VDD}
N 940 -280 940 -150 {lab=VDD}
N 1060 -280 1060 -150 {lab=VDD}
N 820 -90 820 -60 {lab=g3}
N 940 -90 940 -60 {lab=g3}
N 1060 -90 1060 -60 {lab=g3}
N 820 -60 940 -60 {lab=g3}
N 940 -60 1060 -60 {lab=g3}
N 820 -60 820 -30 {lab=g3}
N 1060 -60 1100 -60 {lab=g3}
N 1100 -60 1140 -60 {lab=g3}
N 1140 -60 1140 -320 {lab=g3}
N 1100 0 1100 280 {lab=VSS}
N 820 30 820 50 {lab=g3s1}
N 820 50 820 70 {lab=g3s1}
N 820 50 960 50 {lab=g3s1}
N 960 110 960 280 {lab=VSS}
N 820 130 820 150 {lab=g3s2}
N 820 150 820 170 {lab=g3s2}
N 820 150 880 150 {lab=g3s2}
N 880 210 880 280 {lab=VSS}
N 820 230 820 280 {lab=VSS}
N 740 -120 780 -120 {lab=g2}
N 740 0 780 0 {lab=g2}
N 740 -120 740 0 {lab=g2}
N 740 0 740 320 {lab=g2}
N 700 100 780 100 {lab=CK}
N 700 -200 700 100 {lab=CK}
N 700 -200 880 -200 {lab=CK}
N 880 -200 880 -120 {lab=CK}
N 880 -120 900 -120 {lab=CK}
N 700 100 700 360 {lab=CK}
N 660 200 780 200 {lab=g4}
N 660 -240 660 200 {lab=g4}
N 660 -240 1000 -240 {lab=g4}
N 1000 -240 1000 -120 {lab=g4}
N 1000 -120 1020 -120 {lab=g4}
N 660 -240 660 -360 {lab=g4}
N 1320 -280 1320 -150 {lab=VDD}
N 1440 -280 1440 -150 {lab=VDD}
N 1320 -90 1320 -60 {lab=g4}
N 1440 -90 1440 -60 {lab=g4}
N 1320 -60 1440 -60 {lab=g4}
N 1320 -60 1320 -30 {lab=g4}
N 1440 -60 1480 -60 {lab=g4}
N 1480 -60 1520 -60 {lab=g4}
N 1520 -60 1520 -360 {lab=g4}
N 1480 0 1480 280 {lab=VSS}
N 1320 30 1320 50 {lab=g4s1}
N 1320 50 1320 70 {lab=g4s1}
N 1320 50 1380 50 {lab=g4s1}
N 1380 110 1380 280 {lab=VSS}
N 1320 130 1320 280 {lab=VSS}
N 1240 -120 1280 -120 {lab=g3}
N 1240 0 1280 0 {lab=g3}
N 1240 -120 1240 0 {lab=g3}
N 1240 -120 1240 -320 {lab=g3}
N 1200 100 1280 100 {lab=D}
N 1200 -200 1200 100 {lab=D}
N 1200 -200 1380 -200 {lab=D}
N 1380 -200 1380 -120 {lab=D}
N 1380 -120 1400 -120 {lab=D}
N 1200 100 1200 400 {lab=D}
N 1720 -280 1720 -150 {lab=VDD}
N 1840 -280 1840 -150 {lab=VDD}
N 1720 -90 1720 -60 {lab=Q}
N 1840 -90 1840 -60 {lab=Q}
N 1720 -60 1840 -60 {lab=Q}
N 1720 -60 1720 -30 {lab=Q}
N 1840 -60 1920 -60 {lab=Q}
N 1920 -60 1920 360 {lab=Q}
N 1720 30 1720 50 {lab=qs1}
N 1720 50 1720 70 {lab=qs1}
N 1720 50 1780 50 {lab=qs1}
N 1780 110 1780 280 {lab=VSS}
N 1720 130 1720 280 {lab=VSS}
N 1640 -120 1680 -120 {lab=g2}
N 1640 0 1680 0 {lab=g2}
N 1640 -120 1640 0 {lab=g2}
N 1640 0 1640 320 {lab=g2}
N 1600 100 1680 100 {lab=QB}
N 1600 -200 1600 100 {lab=QB}
N 1600 -200 1780 -200 {lab=QB}
N 1780 -200 1780 -120 {lab=QB}
N 1780 -120 1800 -120 {lab=QB}
N 1600 -200 1600 -360 {lab=QB}
N 2120 -280 2120 -150 {lab=VDD}
N 2240 -280 2240 -150 {lab=VDD}
N 2120 -90 2120 -60 {lab=QB}
N 2240 -90 2240 -60 {lab=QB}
N 2120 -60 2240 -60 {lab=QB}
N 2120 -60 2120 -30 {lab=QB}
N 2240 -60 2320 -60 {lab=QB}
N 2320 -60 2320 -360 {lab=QB}
N 2120 30 2120 50 {lab=qbs1}
N 2120 50 2120 70 {lab=qbs1}
N 2120 50 2180 50 {lab=qbs1}
N 2180 110 2180 280 {lab=VSS}
N 2120 130 2120 280 {lab=VSS}
N 2040 -120 2080 -120 {lab=Q}
N 2040 0 2080 0 {lab=Q}
N 2040 -120 2040 0 {lab=Q}
N 2040 0 2040 360 {lab=Q}
N 2000 100 2080 100 {lab=g3}
N 2000 -200 2000 100 {lab=g3}
N 2000 -200 2180 -200 {lab=g3}
N 2180 -200 2180 -120 {lab=g3}
N 2180 -120 2200 -120 {lab=g3}
N 2000 -200 2000 -320 {lab=g3}
C {ipin.sym} -400 400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 360 0 0 {name=p2 lab=CK}
C {opin.sym} 2500 360 0 0 {name=p3 lab=Q}
C {opin.sym} 2500 -360 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 -280 2 0 {name=p5 lab=VDD}
C {iopin.sym} -400 280 2 0 {name=p6 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=Ng1p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l1 lab=VDD}
C {asap7/pfet.sym} 120 -120 2 1 {name=Ng1p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 140 -120 2 0 {name=l2 lab=VDD}
C {asap7/nfet.sym} 0 0 0 0 {name=Ng1n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=Ng1n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
C {lab_wire.sym} 80 50 0 0 {name=l5 lab=g1s1}
C {capa.sym} 80 80 0 0 {name=Cg1s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_wire.sym} 180 -60 0 0 {name=l6 lab=g1}
C {capa.sym} 180 -30 0 0 {name=Cg1 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 400 -120 2 1 {name=Ng2p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 -120 2 0 {name=l7 lab=VDD}
C {asap7/pfet.sym} 520 -120 2 1 {name=Ng2p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 540 -120 2 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=Ng2n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 0 2 0 {name=l9 lab=VSS}
C {asap7/nfet.sym} 400 100 0 0 {name=Ng2n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 100 2 0 {name=l10 lab=VSS}
C {lab_wire.sym} 480 50 0 0 {name=l11 lab=g2s1}
C {capa.sym} 480 80 0 0 {name=Cg2s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_wire.sym} 580 -60 0 0 {name=l12 lab=g2}
C {capa.sym} 580 -30 0 0 {name=Cg2 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 800 -120 2 1 {name=Ng3p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 -120 2 0 {name=l13 lab=VDD}
C {asap7/pfet.sym} 920 -120 2 1 {name=Ng3p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 940 -120 2 0 {name=l14 lab=VDD}
C {asap7/pfet.sym} 1040 -120 2 1 {name=Ng3p3 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1060 -120 2 0 {name=l15 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=Ng3n1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 0 2 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 800 100 0 0 {name=Ng3n2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 100 2 0 {name=l17 lab=VSS}
C {asap7/nfet.sym} 800 200 0 0 {name=Ng3n3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 200 2 0 {name=l18 lab=VSS}
C {lab_wire.sym} 960 50 0 0 {name=l19 lab=g3s1}
C {capa.sym} 960 80 0 0 {name=Cg3s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_wire.sym} 880 150 0 0 {name=l20 lab=g3s2}
C {capa.sym} 880 180 0 0 {name=Cg3s2 value=\{0.15f*wire*cspread\} m=1}
C {lab_wire.sym} 1100 -60 0 0 {name=l21 lab=g3}
C {capa.sym} 1100 -30 0 0 {name=Cg3 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 1300 -120 2 1 {name=Ng4p1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1320 -120 2 0 {name=l22 lab=VDD}
C {asap7/pfet.sym} 1420 -120 2 1 {name=Ng4p2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1440 -120 2 0 {name=l23 lab=VDD}
C {asap7/nfet.sym} 1300 0 0 0 {name=Ng4n1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1320 0 2 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 1300 100 0 0 {name=Ng4n2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1320 100 2 0 {name=l25 lab=VSS}
C {lab_wire.sym} 1380 50 0 0 {name=l26 lab=g4s1}
C {capa.sym} 1380 80 0 0 {name=Cg4s1 value=\{0.15f*wire*cspread\} m=1}
C {lab_wire.sym} 1480 -60 0 0 {name=l27 lab=g4}
C {capa.sym} 1480 -30 0 0 {name=Cg4 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 1700 -120 2 1 {name=Nqp1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 -120 2 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 1820 -120 2 1 {name=Nqp2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1840 -120 2 0 {name=l29 lab=VDD}
C {asap7/nfet.sym} 1700 0 0 0 {name=Nqn1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 0 2 0 {name=l30 lab=VSS}
C {asap7/nfet.sym} 1700 100 0 0 {name=Nqn2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1720 100 2 0 {name=l31 lab=VSS}
C {lab_wire.sym} 1780 50 0 0 {name=l32 lab=qs1}
C {capa.sym} 1780 80 0 0 {name=Cqs1 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 2100 -120 2 1 {name=Nqbp1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2120 -120 2 0 {name=l33 lab=VDD}
C {asap7/pfet.sym} 2220 -120 2 1 {name=Nqbp2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2240 -120 2 0 {name=l34 lab=VDD}
C {asap7/nfet.sym} 2100 0 0 0 {name=Nqbn1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2120 0 2 0 {name=l35 lab=VSS}
C {asap7/nfet.sym} 2100 100 0 0 {name=Nqbn2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 2120 100 2 0 {name=l36 lab=VSS}
C {lab_wire.sym} 2180 50 0 0 {name=l37 lab=qbs1}
C {capa.sym} 2180 80 0 0 {name=Cqbs1 value=\{0.15f*wire*cspread\} m=1}
