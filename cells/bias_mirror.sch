v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -180 -40 -180 {lab=IREF}
N -40 -180 20 -180 {lab=IREF}
N 20 -180 260 -180 {lab=IREF}
N 260 -180 460 -180 {lab=IREF}
N 460 -180 660 -180 {lab=IREF}
N 660 -180 860 -180 {lab=IREF}
N 860 -180 1060 -180 {lab=IREF}
N 1060 -180 1360 -180 {lab=IREF}
N 20 -130 20 -180 {lab=IREF}
N -40 -180 -40 -100 {lab=IREF}
N -40 -100 -40 0 {lab=IREF}
N -40 -100 -20 -100 {lab=IREF}
N -40 0 -20 0 {lab=IREF}
N 260 -180 260 -100 {lab=IREF}
N 260 -100 260 0 {lab=IREF}
N 260 -100 280 -100 {lab=IREF}
N 260 0 280 0 {lab=IREF}
N 460 -180 460 -100 {lab=IREF}
N 460 -100 460 0 {lab=IREF}
N 460 -100 480 -100 {lab=IREF}
N 460 0 480 0 {lab=IREF}
N 660 -180 660 -100 {lab=IREF}
N 660 -100 660 0 {lab=IREF}
N 660 -100 680 -100 {lab=IREF}
N 660 0 680 0 {lab=IREF}
N 860 -180 860 -100 {lab=IREF}
N 860 -100 860 0 {lab=IREF}
N 860 -100 880 -100 {lab=IREF}
N 860 0 880 0 {lab=IREF}
N 1060 -180 1060 -100 {lab=IREF}
N 1060 -100 1060 0 {lab=IREF}
N 1060 -100 1080 -100 {lab=IREF}
N 1060 0 1080 0 {lab=IREF}
N 1360 -180 1360 -100 {lab=IREF}
N 1360 -100 1360 0 {lab=IREF}
N 1360 -100 1380 -100 {lab=IREF}
N 1360 0 1380 0 {lab=IREF}
N 320 -130 320 -150 {lab=IPUMP}
N 520 -130 520 -150 {lab=IPUMP}
N 720 -130 720 -150 {lab=IPUMP}
N 920 -130 920 -150 {lab=IPUMP}
N 1120 -130 1120 -150 {lab=IPUMP}
N 320 -150 520 -150 {lab=IPUMP}
N 520 -150 720 -150 {lab=IPUMP}
N 720 -150 920 -150 {lab=IPUMP}
N 920 -150 1120 -150 {lab=IPUMP}
N 1120 -150 1250 -150 {lab=IPUMP}
N 1250 -150 1250 -240 {lab=IPUMP}
N 1250 -240 1600 -240 {lab=IPUMP}
N 1420 -130 1420 -150 {lab=IRING}
N 1420 -150 1600 -150 {lab=IRING}
N 20 -70 20 -50 {lab=midref}
N 20 -50 20 -30 {lab=midref}
N 20 -50 80 -50 {lab=midref}
N 20 30 20 50 {lab=srcref}
N 20 50 20 70 {lab=srcref}
N 20 50 80 50 {lab=srcref}
N 320 -70 320 -50 {lab=mid0}
N 320 -50 320 -30 {lab=mid0}
N 320 -50 380 -50 {lab=mid0}
N 320 30 320 50 {lab=src0}
N 320 50 320 70 {lab=src0}
N 320 50 380 50 {lab=src0}
N 520 -70 520 -50 {lab=mid1}
N 520 -50 520 -30 {lab=mid1}
N 520 -50 580 -50 {lab=mid1}
N 520 30 520 50 {lab=src1}
N 520 50 520 70 {lab=src1}
N 520 50 580 50 {lab=src1}
N 720 -70 720 -50 {lab=mid2}
N 720 -50 720 -30 {lab=mid2}
N 720 -50 780 -50 {lab=mid2}
N 720 30 720 50 {lab=src2}
N 720 50 720 70 {lab=src2}
N 720 50 780 50 {lab=src2}
N 920 -70 920 -50 {lab=mid3}
N 920 -50 920 -30 {lab=mid3}
N 920 -50 980 -50 {lab=mid3}
N 920 30 920 50 {lab=src3}
N 920 50 920 70 {lab=src3}
N 920 50 980 50 {lab=src3}
N 1120 -70 1120 -50 {lab=mid4}
N 1120 -50 1120 -30 {lab=mid4}
N 1120 -50 1180 -50 {lab=mid4}
N 1120 30 1120 50 {lab=src4}
N 1120 50 1120 70 {lab=src4}
N 1120 50 1180 50 {lab=src4}
N 1420 -70 1420 -50 {lab=midring}
N 1420 -50 1420 -30 {lab=midring}
N 1420 -50 1480 -50 {lab=midring}
N 1420 30 1420 50 {lab=srcring}
N 1420 50 1420 70 {lab=srcring}
N 1420 50 1480 50 {lab=srcring}
N 20 130 20 200 {lab=VSS}
N 320 130 320 200 {lab=VSS}
N 520 130 520 200 {lab=VSS}
N 720 130 720 200 {lab=VSS}
N 920 130 920 200 {lab=VSS}
N 1120 130 1120 200 {lab=VSS}
N 1420 130 1420 200 {lab=VSS}
N -300 200 20 200 {lab=VSS}
N 20 200 320 200 {lab=VSS}
N 320 200 520 200 {lab=VSS}
N 520 200 720 200 {lab=VSS}
N 720 200 920 200 {lab=VSS}
N 920 200 1120 200 {lab=VSS}
N 1120 200 1420 200 {lab=VSS}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ICP0}
C {ipin.sym} -300 70 0 0 {name=p3 lab=ICP1}
C {ipin.sym} -300 100 0 0 {name=p4 lab=ICP2}
C {ipin.sym} -300 130 0 0 {name=p5 lab=ICP3}
C {ipin.sym} -300 160 0 0 {name=p6 lab=ICP4}
C {opin.sym} 1600 -240 0 0 {name=p7 lab=IPUMP}
C {opin.sym} 1600 -150 0 0 {name=p8 lab=IRING}
C {iopin.sym} -300 -260 2 0 {name=p9 lab=VDD}
C {iopin.sym} -300 200 2 0 {name=p10 lab=VSS}
T {Unit leg of 2.5 uA, placed m times in every column} -120 -330 0 0 0.3 0.3 {}
T {Fins are many because offset goes as 1/sqrt(fins) here, and length grows with them to keep the current density} -120 -295 0 0 0.22 0.22 {}
C {asap7/nfet.sym} 0 -100 0 0 {name=NtopREF model=nmos_lvt l=160n nfin=16 nf=1 m=4}
C {lab_pin.sym} 20 -100 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NbotREF model=nmos_lvt l=1920n nfin=24 nf=1 m=4}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=NswREF model=nmos_lvt l=80n nfin=1 nf=1 m=4}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
C {capa.sym} 80 -20 0 0 {name=CW1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 80 10 0 0 {name=l5 lab=VSS}
C {capa.sym} 80 80 0 0 {name=CW2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 80 110 0 0 {name=l6 lab=VSS}
T {REF, m=4: takes IREF as 4 units} -60 230 0 0 0.2 0.2 {}
T {switch held on, to match the drop of the bit legs} -60 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 -100 0 0 {name=Ntop0 model=nmos_lvt l=160n nfin=16 nf=1 m=1}
C {lab_pin.sym} 320 -100 2 0 {name=l7 lab=VSS}
C {asap7/nfet.sym} 300 0 0 0 {name=Nbot0 model=nmos_lvt l=1920n nfin=24 nf=1 m=1}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 300 100 0 0 {name=Nsw0 model=nmos_lvt l=80n nfin=1 nf=1 m=1}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=ICP0}
C {lab_pin.sym} 320 100 2 0 {name=l10 lab=VSS}
C {capa.sym} 380 -20 0 0 {name=CW3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 380 10 0 0 {name=l11 lab=VSS}
C {capa.sym} 380 80 0 0 {name=CW4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 380 110 0 0 {name=l12 lab=VSS}
T {ICP0, m=1: 1 unit} 260 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 -100 0 0 {name=Ntop1 model=nmos_lvt l=160n nfin=16 nf=1 m=2}
C {lab_pin.sym} 520 -100 2 0 {name=l13 lab=VSS}
C {asap7/nfet.sym} 500 0 0 0 {name=Nbot1 model=nmos_lvt l=1920n nfin=24 nf=1 m=2}
C {lab_pin.sym} 520 0 2 0 {name=l14 lab=VSS}
C {asap7/nfet.sym} 500 100 0 0 {name=Nsw1 model=nmos_lvt l=80n nfin=1 nf=1 m=2}
C {lab_pin.sym} 480 100 0 0 {name=l15 lab=ICP1}
C {lab_pin.sym} 520 100 2 0 {name=l16 lab=VSS}
C {capa.sym} 580 -20 0 0 {name=CW5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 580 10 0 0 {name=l17 lab=VSS}
C {capa.sym} 580 80 0 0 {name=CW6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 580 110 0 0 {name=l18 lab=VSS}
T {ICP1, m=2: 2 units} 460 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 700 -100 0 0 {name=Ntop2 model=nmos_lvt l=160n nfin=16 nf=1 m=4}
C {lab_pin.sym} 720 -100 2 0 {name=l19 lab=VSS}
C {asap7/nfet.sym} 700 0 0 0 {name=Nbot2 model=nmos_lvt l=1920n nfin=24 nf=1 m=4}
C {lab_pin.sym} 720 0 2 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 700 100 0 0 {name=Nsw2 model=nmos_lvt l=80n nfin=1 nf=1 m=4}
C {lab_pin.sym} 680 100 0 0 {name=l21 lab=ICP2}
C {lab_pin.sym} 720 100 2 0 {name=l22 lab=VSS}
C {capa.sym} 780 -20 0 0 {name=CW7 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 780 10 0 0 {name=l23 lab=VSS}
C {capa.sym} 780 80 0 0 {name=CW8 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 780 110 0 0 {name=l24 lab=VSS}
T {ICP2, m=4: 4 units} 660 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 900 -100 0 0 {name=Ntop3 model=nmos_lvt l=160n nfin=16 nf=1 m=8}
C {lab_pin.sym} 920 -100 2 0 {name=l25 lab=VSS}
C {asap7/nfet.sym} 900 0 0 0 {name=Nbot3 model=nmos_lvt l=1920n nfin=24 nf=1 m=8}
C {lab_pin.sym} 920 0 2 0 {name=l26 lab=VSS}
C {asap7/nfet.sym} 900 100 0 0 {name=Nsw3 model=nmos_lvt l=80n nfin=1 nf=1 m=8}
C {lab_pin.sym} 880 100 0 0 {name=l27 lab=ICP3}
C {lab_pin.sym} 920 100 2 0 {name=l28 lab=VSS}
C {capa.sym} 980 -20 0 0 {name=CW9 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 980 10 0 0 {name=l29 lab=VSS}
C {capa.sym} 980 80 0 0 {name=CW10 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 980 110 0 0 {name=l30 lab=VSS}
T {ICP3, m=8: 8 units} 860 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 -100 0 0 {name=Ntop4 model=nmos_lvt l=160n nfin=16 nf=1 m=16}
C {lab_pin.sym} 1120 -100 2 0 {name=l31 lab=VSS}
C {asap7/nfet.sym} 1100 0 0 0 {name=Nbot4 model=nmos_lvt l=1920n nfin=24 nf=1 m=16}
C {lab_pin.sym} 1120 0 2 0 {name=l32 lab=VSS}
C {asap7/nfet.sym} 1100 100 0 0 {name=Nsw4 model=nmos_lvt l=80n nfin=1 nf=1 m=16}
C {lab_pin.sym} 1080 100 0 0 {name=l33 lab=ICP4}
C {lab_pin.sym} 1120 100 2 0 {name=l34 lab=VSS}
C {capa.sym} 1180 -20 0 0 {name=CW11 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1180 10 0 0 {name=l35 lab=VSS}
C {capa.sym} 1180 80 0 0 {name=CW12 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1180 110 0 0 {name=l36 lab=VSS}
T {ICP4, m=16: 16 units} 1060 230 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 -100 0 0 {name=NtopRING model=nmos_lvt l=160n nfin=16 nf=1 m=8}
C {lab_pin.sym} 1420 -100 2 0 {name=l37 lab=VSS}
C {asap7/nfet.sym} 1400 0 0 0 {name=NbotRING model=nmos_lvt l=1920n nfin=24 nf=1 m=8}
C {lab_pin.sym} 1420 0 2 0 {name=l38 lab=VSS}
C {asap7/nfet.sym} 1400 100 0 0 {name=NswRING model=nmos_lvt l=80n nfin=1 nf=1 m=8}
C {lab_pin.sym} 1380 100 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1420 100 2 0 {name=l40 lab=VSS}
C {capa.sym} 1480 -20 0 0 {name=CW13 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1480 10 0 0 {name=l41 lab=VSS}
C {capa.sym} 1480 80 0 0 {name=CW14 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1480 110 0 0 {name=l42 lab=VSS}
T {RING, m=8: sinks 2 x IREF for the ring's V-to-I, switch held on} 1340 230 0 0 0.2 0.2 {}
T {top, 160n x 16 fins: stays saturated with its source near 0.13 V} 1540 -110 0 0 0.2 0.2 {}
T {bottom, 1920n x 24 fins: long, sets that 0.13 V and holds the top in cascode; three times 640n x 8 in fins and length for the pump's Icp spread} 1540 -10 0 0 0.2 0.2 {}
T {switch, 80n x 1 fin: long, keeps the off units under 0.02 uA at 125 C} 1540 90 0 0 0.2 0.2 {}
