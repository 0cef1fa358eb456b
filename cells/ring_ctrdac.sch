v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTR DAC: two identical leg sets copy the master VBM into the VBP and VBQ diodes, so the whole bias current, fine part included, scales with CTR} -300 -560 0 0 0.35 0.35 {}
T {Every device carries four times the current of the first DAC, for the bias noise. Fixed leg 320 LSB, CTR0 to CTR5 binary, three 64-LSB units thermometer-coded from CTR6 and CTR7. Mid-scale gives 448 LSB. RU1 and RU2 add a part that CTR does not scale.} -300 -520 0 0 0.2 0.2 {}
T {The switch gates come through 6.6 us low-passes, so a CTR step reaches the ring as a slow ramp.} -300 -490 0 0 0.2 0.2 {}
N -300 -300 1620 -300 {lab=VDD}
N 1620 -300 1820 -300 {lab=VDD}
N 1620 -300 1620 -230 {lab=VDD}
N 1820 -300 1820 -230 {lab=VDD}
N -300 300 20 300 {lab=VSS}
N 20 300 170 300 {lab=VSS}
N 170 300 320 300 {lab=VSS}
N 320 300 470 300 {lab=VSS}
N 470 300 620 300 {lab=VSS}
N 620 300 770 300 {lab=VSS}
N 770 300 920 300 {lab=VSS}
N 920 300 1070 300 {lab=VSS}
N 1070 300 1220 300 {lab=VSS}
N 1220 300 1370 300 {lab=VSS}
N 1370 300 1700 300 {lab=VSS}
N 1700 300 1820 300 {lab=VSS}
N -300 260 -20 260 {lab=VBM}
N -20 260 130 260 {lab=VBM}
N 130 260 280 260 {lab=VBM}
N 280 260 430 260 {lab=VBM}
N 430 260 580 260 {lab=VBM}
N 580 260 730 260 {lab=VBM}
N 730 260 880 260 {lab=VBM}
N 880 260 1030 260 {lab=VBM}
N 1030 260 1180 260 {lab=VBM}
N 1180 260 1330 260 {lab=VBM}
N 20 0 170 0 {lab=VBP}
N 170 0 320 0 {lab=VBP}
N 320 0 470 0 {lab=VBP}
N 470 0 620 0 {lab=VBP}
N 620 0 770 0 {lab=VBP}
N 770 0 920 0 {lab=VBP}
N 920 0 1070 0 {lab=VBP}
N 1070 0 1220 0 {lab=VBP}
N 1220 0 1370 0 {lab=VBP}
N 1370 0 1620 0 {lab=VBP}
N 20 0 20 70 {lab=VBP}
N 20 130 20 170 {lab=XF}
N 20 230 20 300 {lab=VSS}
N -20 200 -20 260 {lab=VBM}
N 170 0 170 70 {lab=VBP}
N 170 130 170 170 {lab=X0}
N 170 230 170 300 {lab=VSS}
N 130 200 130 260 {lab=VBM}
N 320 0 320 70 {lab=VBP}
N 320 130 320 170 {lab=X1}
N 320 230 320 300 {lab=VSS}
N 280 200 280 260 {lab=VBM}
N 470 0 470 70 {lab=VBP}
N 470 130 470 170 {lab=X2}
N 470 230 470 300 {lab=VSS}
N 430 200 430 260 {lab=VBM}
N 620 0 620 70 {lab=VBP}
N 620 130 620 170 {lab=X3}
N 620 230 620 300 {lab=VSS}
N 580 200 580 260 {lab=VBM}
N 770 0 770 70 {lab=VBP}
N 770 130 770 170 {lab=X4}
N 770 230 770 300 {lab=VSS}
N 730 200 730 260 {lab=VBM}
N 920 0 920 70 {lab=VBP}
N 920 130 920 170 {lab=X5}
N 920 230 920 300 {lab=VSS}
N 880 200 880 260 {lab=VBM}
N 1070 0 1070 70 {lab=VBP}
N 1070 130 1070 170 {lab=X6}
N 1070 230 1070 300 {lab=VSS}
N 1030 200 1030 260 {lab=VBM}
N 1220 0 1220 70 {lab=VBP}
N 1220 130 1220 170 {lab=X7}
N 1220 230 1220 300 {lab=VSS}
N 1180 200 1180 260 {lab=VBM}
N 1370 0 1370 70 {lab=VBP}
N 1370 130 1370 170 {lab=X8}
N 1370 230 1370 300 {lab=VSS}
N 1330 200 1330 260 {lab=VBM}
N 1620 -170 1620 -100 {lab=VBP}
N 1620 -100 1620 0 {lab=VBP}
N 1580 -200 1560 -200 {lab=VBP}
N 1560 -200 1560 -100 {lab=VBP}
N 1560 -100 1620 -100 {lab=VBP}
N 1620 -100 1740 -100 {lab=VBP}
N 1740 -100 2100 -100 {lab=VBP}
N 1780 -200 1700 -200 {lab=VBQ}
N 1820 -170 1820 40 {lab=VBN}
N 1820 40 1820 70 {lab=VBN}
N 1780 100 1760 100 {lab=VBN}
N 1760 100 1760 40 {lab=VBN}
N 1760 40 1820 40 {lab=VBN}
N 1820 40 2100 40 {lab=VBN}
N 1820 130 1820 300 {lab=VSS}
C {ipin.sym} -300 260 0 0 {name=p1 lab=VBM}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=G0}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=G1}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=G2}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=G3}
C {ipin.sym} -300 -120 0 0 {name=p6 lab=G4}
C {ipin.sym} -300 -100 0 0 {name=p7 lab=G5}
C {ipin.sym} -300 -80 0 0 {name=p8 lab=G6}
C {ipin.sym} -300 -60 0 0 {name=p9 lab=G7}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=G8}
C {opin.sym} 2100 -100 0 0 {name=p11 lab=VBP}
C {opin.sym} 2100 40 0 0 {name=p12 lab=VBN}
C {iopin.sym} -300 -300 2 0 {name=p13 lab=VDD}
C {iopin.sym} -300 300 2 0 {name=p14 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=N1 model=nmos_lvt l=40n nfin=1 nf=1 m=1280}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 100 2 0 {name=l2 lab=VSS}
T {always on, matches the CTR switches} -40 30 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 200 0 0 {name=N2 model=nmos_lvt l=1u nfin=1 nf=1 m=1280}
C {lab_pin.sym} 20 200 2 0 {name=l3 lab=VSS}
T {fixed leg, 320 LSB: with RU1 it keeps steps under 0.25 % at CTR 0} -40 330 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 100 0 0 {name=N3 model=nmos_lvt l=40n nfin=1 nf=1 m=4}
C {lab_pin.sym} 130 100 0 0 {name=l4 lab=G0}
C {lab_pin.sym} 170 100 2 0 {name=l5 lab=VSS}
C {asap7/nfet.sym} 150 200 0 0 {name=N4 model=nmos_lvt l=1u nfin=1 nf=1 m=4}
C {lab_pin.sym} 170 200 2 0 {name=l6 lab=VSS}
T {LSB: four fins (one at the first current), 1u for low gm/I} 110 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 300 100 0 0 {name=N5 model=nmos_lvt l=40n nfin=1 nf=1 m=8}
C {lab_pin.sym} 280 100 0 0 {name=l7 lab=G1}
C {lab_pin.sym} 320 100 2 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=1u nfin=1 nf=1 m=8}
C {lab_pin.sym} 320 200 2 0 {name=l9 lab=VSS}
C {asap7/nfet.sym} 450 100 0 0 {name=N7 model=nmos_lvt l=40n nfin=1 nf=1 m=16}
C {lab_pin.sym} 430 100 0 0 {name=l10 lab=G2}
C {lab_pin.sym} 470 100 2 0 {name=l11 lab=VSS}
C {asap7/nfet.sym} 450 200 0 0 {name=N8 model=nmos_lvt l=1u nfin=1 nf=1 m=16}
C {lab_pin.sym} 470 200 2 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 600 100 0 0 {name=N9 model=nmos_lvt l=40n nfin=1 nf=1 m=32}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=G3}
C {lab_pin.sym} 620 100 2 0 {name=l14 lab=VSS}
C {asap7/nfet.sym} 600 200 0 0 {name=N10 model=nmos_lvt l=1u nfin=1 nf=1 m=32}
C {lab_pin.sym} 620 200 2 0 {name=l15 lab=VSS}
C {asap7/nfet.sym} 750 100 0 0 {name=N11 model=nmos_lvt l=40n nfin=1 nf=1 m=64}
C {lab_pin.sym} 730 100 0 0 {name=l16 lab=G4}
C {lab_pin.sym} 770 100 2 0 {name=l17 lab=VSS}
C {asap7/nfet.sym} 750 200 0 0 {name=N12 model=nmos_lvt l=1u nfin=1 nf=1 m=64}
C {lab_pin.sym} 770 200 2 0 {name=l18 lab=VSS}
C {asap7/nfet.sym} 900 100 0 0 {name=N13 model=nmos_lvt l=40n nfin=1 nf=1 m=128}
C {lab_pin.sym} 880 100 0 0 {name=l19 lab=G5}
C {lab_pin.sym} 920 100 2 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 900 200 0 0 {name=N14 model=nmos_lvt l=1u nfin=1 nf=1 m=128}
C {lab_pin.sym} 920 200 2 0 {name=l21 lab=VSS}
T {binary legs 1 to 32 LSB, each switch as wide as its leg} 560 350 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1050 100 0 0 {name=N15 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1030 100 0 0 {name=l22 lab=G6}
C {lab_pin.sym} 1070 100 2 0 {name=l23 lab=VSS}
C {asap7/nfet.sym} 1050 200 0 0 {name=N16 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1070 200 2 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 1200 100 0 0 {name=N17 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1180 100 0 0 {name=l25 lab=G7}
C {lab_pin.sym} 1220 100 2 0 {name=l26 lab=VSS}
C {asap7/nfet.sym} 1200 200 0 0 {name=N18 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1220 200 2 0 {name=l27 lab=VSS}
C {asap7/nfet.sym} 1350 100 0 0 {name=N19 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1330 100 0 0 {name=l28 lab=G8}
C {lab_pin.sym} 1370 100 2 0 {name=l29 lab=VSS}
C {asap7/nfet.sym} 1350 200 0 0 {name=N20 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1370 200 2 0 {name=l30 lab=VSS}
T {thermometer units, 64 LSB each} 1040 350 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 -200 2 1 {name=N21 model=pmos_lvt l=40n nfin=4 nf=1 m=32}
C {lab_pin.sym} 1620 -200 2 0 {name=l31 lab=VDD}
T {128 fins: 1:6 reference of the starve PMOS, eight times the first current for less noise} 1440 -270 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1800 -200 2 1 {name=N22 model=pmos_lvt l=500n nfin=4 nf=1 m=384}
C {lab_pin.sym} 1820 -200 2 0 {name=l32 lab=VDD}
C {lab_pin.sym} 1700 -200 0 0 {name=l34 lab=VBQ}
T {copies VBQ 1:1, l = 500n because its VSD is only VDD - VBN at ss} 1850 -250 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1800 100 0 0 {name=N23 model=nmos_lvt l=40n nfin=4 nf=1 m=32}
C {lab_pin.sym} 1820 100 2 0 {name=l33 lab=VSS}
T {128 fins: 1:6 reference of the starve NMOS} 1850 140 0 0 0.15 0.15 {}
T {VBN legs: the same weights and switch gates on VBM, summed into the VBQ diode, so VBN scales with CTR without a short-channel copy of VBP} -300 440 0 0 0.2 0.2 {}
N 20 500 170 500 {lab=VBQ}
N 170 500 320 500 {lab=VBQ}
N 320 500 470 500 {lab=VBQ}
N 470 500 620 500 {lab=VBQ}
N 620 500 770 500 {lab=VBQ}
N 770 500 920 500 {lab=VBQ}
N 920 500 1070 500 {lab=VBQ}
N 1070 500 1220 500 {lab=VBQ}
N 1220 500 1370 500 {lab=VBQ}
N 1370 500 1560 500 {lab=VBQ}
N 1560 500 1620 500 {lab=VBQ}
N -100 760 -20 760 {lab=VBM}
N -20 760 130 760 {lab=VBM}
N 130 760 280 760 {lab=VBM}
N 280 760 430 760 {lab=VBM}
N 430 760 580 760 {lab=VBM}
N 580 760 730 760 {lab=VBM}
N 730 760 880 760 {lab=VBM}
N 880 760 1030 760 {lab=VBM}
N 1030 760 1180 760 {lab=VBM}
N 1180 760 1330 760 {lab=VBM}
N 20 800 170 800 {lab=VSS}
N 170 800 320 800 {lab=VSS}
N 320 800 470 800 {lab=VSS}
N 470 800 620 800 {lab=VSS}
N 620 800 770 800 {lab=VSS}
N 770 800 920 800 {lab=VSS}
N 920 800 1070 800 {lab=VSS}
N 1070 800 1220 800 {lab=VSS}
N 1220 800 1370 800 {lab=VSS}
N 1370 800 1440 800 {lab=VSS}
N 1440 800 1700 800 {lab=VSS}
N 20 500 20 570 {lab=VBQ}
N 20 630 20 670 {lab=YF}
N 20 730 20 800 {lab=VSS}
N -20 700 -20 760 {lab=VBM}
N 170 500 170 570 {lab=VBQ}
N 170 630 170 670 {lab=Y0}
N 170 730 170 800 {lab=VSS}
N 130 700 130 760 {lab=VBM}
N 320 500 320 570 {lab=VBQ}
N 320 630 320 670 {lab=Y1}
N 320 730 320 800 {lab=VSS}
N 280 700 280 760 {lab=VBM}
N 470 500 470 570 {lab=VBQ}
N 470 630 470 670 {lab=Y2}
N 470 730 470 800 {lab=VSS}
N 430 700 430 760 {lab=VBM}
N 620 500 620 570 {lab=VBQ}
N 620 630 620 670 {lab=Y3}
N 620 730 620 800 {lab=VSS}
N 580 700 580 760 {lab=VBM}
N 770 500 770 570 {lab=VBQ}
N 770 630 770 670 {lab=Y4}
N 770 730 770 800 {lab=VSS}
N 730 700 730 760 {lab=VBM}
N 920 500 920 570 {lab=VBQ}
N 920 630 920 670 {lab=Y5}
N 920 730 920 800 {lab=VSS}
N 880 700 880 760 {lab=VBM}
N 1070 500 1070 570 {lab=VBQ}
N 1070 630 1070 670 {lab=Y6}
N 1070 730 1070 800 {lab=VSS}
N 1030 700 1030 760 {lab=VBM}
N 1220 500 1220 570 {lab=VBQ}
N 1220 630 1220 670 {lab=Y7}
N 1220 730 1220 800 {lab=VSS}
N 1180 700 1180 760 {lab=VBM}
N 1370 500 1370 570 {lab=VBQ}
N 1370 630 1370 670 {lab=Y8}
N 1370 730 1370 800 {lab=VSS}
N 1330 700 1330 760 {lab=VBM}
N 1620 390 1620 360 {lab=VDD}
N 1620 450 1620 500 {lab=VBQ}
N 1580 420 1560 420 {lab=VBQ}
N 1560 420 1560 500 {lab=VBQ}
C {lab_pin.sym} -100 760 0 0 {name=l35 lab=VBM}
C {lab_pin.sym} 1440 800 2 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 0 600 0 0 {name=N24 model=nmos_lvt l=40n nfin=1 nf=1 m=1280}
C {lab_pin.sym} -20 600 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 20 600 2 0 {name=l38 lab=VSS}
C {asap7/nfet.sym} 0 700 0 0 {name=N25 model=nmos_lvt l=1u nfin=1 nf=1 m=1280}
C {lab_pin.sym} 20 700 2 0 {name=l39 lab=VSS}
T {fixed leg, as in the VBP legs} -40 830 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 150 600 0 0 {name=N26 model=nmos_lvt l=40n nfin=1 nf=1 m=4}
C {lab_pin.sym} 130 600 0 0 {name=l40 lab=G0}
C {lab_pin.sym} 170 600 2 0 {name=l41 lab=VSS}
C {asap7/nfet.sym} 150 700 0 0 {name=N27 model=nmos_lvt l=1u nfin=1 nf=1 m=4}
C {lab_pin.sym} 170 700 2 0 {name=l42 lab=VSS}
C {asap7/nfet.sym} 300 600 0 0 {name=N28 model=nmos_lvt l=40n nfin=1 nf=1 m=8}
C {lab_pin.sym} 280 600 0 0 {name=l43 lab=G1}
C {lab_pin.sym} 320 600 2 0 {name=l44 lab=VSS}
C {asap7/nfet.sym} 300 700 0 0 {name=N29 model=nmos_lvt l=1u nfin=1 nf=1 m=8}
C {lab_pin.sym} 320 700 2 0 {name=l45 lab=VSS}
C {asap7/nfet.sym} 450 600 0 0 {name=N30 model=nmos_lvt l=40n nfin=1 nf=1 m=16}
C {lab_pin.sym} 430 600 0 0 {name=l46 lab=G2}
C {lab_pin.sym} 470 600 2 0 {name=l47 lab=VSS}
C {asap7/nfet.sym} 450 700 0 0 {name=N31 model=nmos_lvt l=1u nfin=1 nf=1 m=16}
C {lab_pin.sym} 470 700 2 0 {name=l48 lab=VSS}
C {asap7/nfet.sym} 600 600 0 0 {name=N32 model=nmos_lvt l=40n nfin=1 nf=1 m=32}
C {lab_pin.sym} 580 600 0 0 {name=l49 lab=G3}
C {lab_pin.sym} 620 600 2 0 {name=l50 lab=VSS}
C {asap7/nfet.sym} 600 700 0 0 {name=N33 model=nmos_lvt l=1u nfin=1 nf=1 m=32}
C {lab_pin.sym} 620 700 2 0 {name=l51 lab=VSS}
C {asap7/nfet.sym} 750 600 0 0 {name=N34 model=nmos_lvt l=40n nfin=1 nf=1 m=64}
C {lab_pin.sym} 730 600 0 0 {name=l52 lab=G4}
C {lab_pin.sym} 770 600 2 0 {name=l53 lab=VSS}
C {asap7/nfet.sym} 750 700 0 0 {name=N35 model=nmos_lvt l=1u nfin=1 nf=1 m=64}
C {lab_pin.sym} 770 700 2 0 {name=l54 lab=VSS}
C {asap7/nfet.sym} 900 600 0 0 {name=N36 model=nmos_lvt l=40n nfin=1 nf=1 m=128}
C {lab_pin.sym} 880 600 0 0 {name=l55 lab=G5}
C {lab_pin.sym} 920 600 2 0 {name=l56 lab=VSS}
C {asap7/nfet.sym} 900 700 0 0 {name=N37 model=nmos_lvt l=1u nfin=1 nf=1 m=128}
C {lab_pin.sym} 920 700 2 0 {name=l57 lab=VSS}
T {binary legs, same as above} 560 850 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1050 600 0 0 {name=N38 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1030 600 0 0 {name=l58 lab=G6}
C {lab_pin.sym} 1070 600 2 0 {name=l59 lab=VSS}
C {asap7/nfet.sym} 1050 700 0 0 {name=N39 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1070 700 2 0 {name=l60 lab=VSS}
C {asap7/nfet.sym} 1200 600 0 0 {name=N40 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=G7}
C {lab_pin.sym} 1220 600 2 0 {name=l62 lab=VSS}
C {asap7/nfet.sym} 1200 700 0 0 {name=N41 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1220 700 2 0 {name=l63 lab=VSS}
C {asap7/nfet.sym} 1350 600 0 0 {name=N42 model=nmos_lvt l=40n nfin=1 nf=1 m=256}
C {lab_pin.sym} 1330 600 0 0 {name=l64 lab=G8}
C {lab_pin.sym} 1370 600 2 0 {name=l65 lab=VSS}
C {asap7/nfet.sym} 1350 700 0 0 {name=N43 model=nmos_lvt l=1u nfin=1 nf=1 m=256}
C {lab_pin.sym} 1370 700 2 0 {name=l66 lab=VSS}
T {thermometer units, same as above} 1040 850 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1600 420 2 1 {name=N44 model=pmos_lvt l=500n nfin=4 nf=1 m=384}
C {lab_pin.sym} 1620 420 2 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 360 2 0 {name=l68 lab=VDD}
T {VBQ diode, 1536 fins at l = 500n: low VSG leaves N22 in saturation at ss, short enough to keep the VBQ pole above the VBM pole} 1660 460 0 0 0.15 0.15 {}
N 1620 500 1700 500 {lab=VBQ}
C {lab_pin.sym} 1700 500 2 0 {name=l69 lab=VBQ}
N 1620 0 1700 0 {lab=VBP}
N 1700 0 1700 120 {lab=VBP}
N 1700 180 1700 300 {lab=VSS}
C {res.sym} 1700 150 0 0 {name=RU1 value=\{2k*rspread\} m=1}
T {unscaled part, about 90 LSB: the fine part's share grows with CTR, against the ring's weaker response at high current (ss)} 1730 120 0 0 0.15 0.15 {}
N 1700 500 1700 620 {lab=VBQ}
N 1700 680 1700 800 {lab=VSS}
C {res.sym} 1700 650 0 0 {name=RU2 value=\{2k*rspread\} m=1}
T {the same unscaled part for VBN} 1730 640 0 0 0.15 0.15 {}
