v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ICP0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ICP1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ICP2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ICP3}
C {ipin.sym} -300 200 0 0 {name=p6 lab=ICP4}
C {opin.sym} -300 240 0 0 {name=p7 lab=IPUMP}
C {opin.sym} -300 280 0 0 {name=p8 lab=IRING}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
C {asap7/nfet.sym} 0 -100 0 0 {name=NtopREF model=nmos_lvt l=160n nfin=16 nf=1 m=4}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=midref}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NbotREF model=nmos_lvt l=640n nfin=8 nf=1 m=4}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=midref}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=srcref}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=NswREF model=nmos_lvt l=80n nfin=1 nf=1 m=4}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=srcref}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=VSS}
C {capa.sym} 120 0 0 0 {name=CW1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=midref}
C {lab_pin.sym} 120 30 0 0 {name=l14 lab=VSS}
C {capa.sym} 120 100 0 0 {name=CW2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 120 70 0 0 {name=l15 lab=srcref}
C {lab_pin.sym} 120 130 0 0 {name=l16 lab=VSS}
C {asap7/nfet.sym} 300 -100 0 0 {name=Ntop0 model=nmos_lvt l=160n nfin=16 nf=1 m=1}
C {lab_pin.sym} 320 -130 0 0 {name=l17 lab=IPUMP}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 320 -70 0 0 {name=l19 lab=mid0}
C {lab_pin.sym} 320 -100 0 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 300 0 0 0 {name=Nbot0 model=nmos_lvt l=640n nfin=8 nf=1 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l21 lab=mid0}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l23 lab=src0}
C {lab_pin.sym} 320 0 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 300 100 0 0 {name=Nsw0 model=nmos_lvt l=80n nfin=1 nf=1 m=1}
C {lab_pin.sym} 320 70 0 0 {name=l25 lab=src0}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=ICP0}
C {lab_pin.sym} 320 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l28 lab=VSS}
C {capa.sym} 420 0 0 0 {name=CW3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l29 lab=mid0}
C {lab_pin.sym} 420 30 0 0 {name=l30 lab=VSS}
C {capa.sym} 420 100 0 0 {name=CW4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 420 70 0 0 {name=l31 lab=src0}
C {lab_pin.sym} 420 130 0 0 {name=l32 lab=VSS}
C {asap7/nfet.sym} 600 -100 0 0 {name=Ntop1 model=nmos_lvt l=160n nfin=16 nf=1 m=2}
C {lab_pin.sym} 620 -130 0 0 {name=l33 lab=IPUMP}
C {lab_pin.sym} 580 -100 0 0 {name=l34 lab=IREF}
C {lab_pin.sym} 620 -70 0 0 {name=l35 lab=mid1}
C {lab_pin.sym} 620 -100 0 0 {name=l36 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=Nbot1 model=nmos_lvt l=640n nfin=8 nf=1 m=2}
C {lab_pin.sym} 620 -30 0 0 {name=l37 lab=mid1}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=src1}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=VSS}
C {asap7/nfet.sym} 600 100 0 0 {name=Nsw1 model=nmos_lvt l=80n nfin=1 nf=1 m=2}
C {lab_pin.sym} 620 70 0 0 {name=l41 lab=src1}
C {lab_pin.sym} 580 100 0 0 {name=l42 lab=ICP1}
C {lab_pin.sym} 620 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l44 lab=VSS}
C {capa.sym} 720 0 0 0 {name=CW5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l45 lab=mid1}
C {lab_pin.sym} 720 30 0 0 {name=l46 lab=VSS}
C {capa.sym} 720 100 0 0 {name=CW6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 720 70 0 0 {name=l47 lab=src1}
C {lab_pin.sym} 720 130 0 0 {name=l48 lab=VSS}
C {asap7/nfet.sym} 900 -100 0 0 {name=Ntop2 model=nmos_lvt l=160n nfin=16 nf=1 m=4}
C {lab_pin.sym} 920 -130 0 0 {name=l49 lab=IPUMP}
C {lab_pin.sym} 880 -100 0 0 {name=l50 lab=IREF}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=mid2}
C {lab_pin.sym} 920 -100 0 0 {name=l52 lab=VSS}
C {asap7/nfet.sym} 900 0 0 0 {name=Nbot2 model=nmos_lvt l=640n nfin=8 nf=1 m=4}
C {lab_pin.sym} 920 -30 0 0 {name=l53 lab=mid2}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=IREF}
C {lab_pin.sym} 920 30 0 0 {name=l55 lab=src2}
C {lab_pin.sym} 920 0 0 0 {name=l56 lab=VSS}
C {asap7/nfet.sym} 900 100 0 0 {name=Nsw2 model=nmos_lvt l=80n nfin=1 nf=1 m=4}
C {lab_pin.sym} 920 70 0 0 {name=l57 lab=src2}
C {lab_pin.sym} 880 100 0 0 {name=l58 lab=ICP2}
C {lab_pin.sym} 920 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l60 lab=VSS}
C {capa.sym} 1020 0 0 0 {name=CW7 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l61 lab=mid2}
C {lab_pin.sym} 1020 30 0 0 {name=l62 lab=VSS}
C {capa.sym} 1020 100 0 0 {name=CW8 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1020 70 0 0 {name=l63 lab=src2}
C {lab_pin.sym} 1020 130 0 0 {name=l64 lab=VSS}
C {asap7/nfet.sym} 1200 -100 0 0 {name=Ntop3 model=nmos_lvt l=160n nfin=16 nf=1 m=8}
C {lab_pin.sym} 1220 -130 0 0 {name=l65 lab=IPUMP}
C {lab_pin.sym} 1180 -100 0 0 {name=l66 lab=IREF}
C {lab_pin.sym} 1220 -70 0 0 {name=l67 lab=mid3}
C {lab_pin.sym} 1220 -100 0 0 {name=l68 lab=VSS}
C {asap7/nfet.sym} 1200 0 0 0 {name=Nbot3 model=nmos_lvt l=640n nfin=8 nf=1 m=8}
C {lab_pin.sym} 1220 -30 0 0 {name=l69 lab=mid3}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=IREF}
C {lab_pin.sym} 1220 30 0 0 {name=l71 lab=src3}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=VSS}
C {asap7/nfet.sym} 1200 100 0 0 {name=Nsw3 model=nmos_lvt l=80n nfin=1 nf=1 m=8}
C {lab_pin.sym} 1220 70 0 0 {name=l73 lab=src3}
C {lab_pin.sym} 1180 100 0 0 {name=l74 lab=ICP3}
C {lab_pin.sym} 1220 130 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l76 lab=VSS}
C {capa.sym} 1320 0 0 0 {name=CW9 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l77 lab=mid3}
C {lab_pin.sym} 1320 30 0 0 {name=l78 lab=VSS}
C {capa.sym} 1320 100 0 0 {name=CW10 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1320 70 0 0 {name=l79 lab=src3}
C {lab_pin.sym} 1320 130 0 0 {name=l80 lab=VSS}
C {asap7/nfet.sym} 1500 -100 0 0 {name=Ntop4 model=nmos_lvt l=160n nfin=16 nf=1 m=16}
C {lab_pin.sym} 1520 -130 0 0 {name=l81 lab=IPUMP}
C {lab_pin.sym} 1480 -100 0 0 {name=l82 lab=IREF}
C {lab_pin.sym} 1520 -70 0 0 {name=l83 lab=mid4}
C {lab_pin.sym} 1520 -100 0 0 {name=l84 lab=VSS}
C {asap7/nfet.sym} 1500 0 0 0 {name=Nbot4 model=nmos_lvt l=640n nfin=8 nf=1 m=16}
C {lab_pin.sym} 1520 -30 0 0 {name=l85 lab=mid4}
C {lab_pin.sym} 1480 0 0 0 {name=l86 lab=IREF}
C {lab_pin.sym} 1520 30 0 0 {name=l87 lab=src4}
C {lab_pin.sym} 1520 0 0 0 {name=l88 lab=VSS}
C {asap7/nfet.sym} 1500 100 0 0 {name=Nsw4 model=nmos_lvt l=80n nfin=1 nf=1 m=16}
C {lab_pin.sym} 1520 70 0 0 {name=l89 lab=src4}
C {lab_pin.sym} 1480 100 0 0 {name=l90 lab=ICP4}
C {lab_pin.sym} 1520 130 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l92 lab=VSS}
C {capa.sym} 1620 0 0 0 {name=CW11 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l93 lab=mid4}
C {lab_pin.sym} 1620 30 0 0 {name=l94 lab=VSS}
C {capa.sym} 1620 100 0 0 {name=CW12 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1620 70 0 0 {name=l95 lab=src4}
C {lab_pin.sym} 1620 130 0 0 {name=l96 lab=VSS}
C {asap7/nfet.sym} 1800 -100 0 0 {name=NtopRING model=nmos_lvt l=160n nfin=16 nf=1 m=8}
C {lab_pin.sym} 1820 -130 0 0 {name=l97 lab=IRING}
C {lab_pin.sym} 1780 -100 0 0 {name=l98 lab=IREF}
C {lab_pin.sym} 1820 -70 0 0 {name=l99 lab=midring}
C {lab_pin.sym} 1820 -100 0 0 {name=l100 lab=VSS}
C {asap7/nfet.sym} 1800 0 0 0 {name=NbotRING model=nmos_lvt l=640n nfin=8 nf=1 m=8}
C {lab_pin.sym} 1820 -30 0 0 {name=l101 lab=midring}
C {lab_pin.sym} 1780 0 0 0 {name=l102 lab=IREF}
C {lab_pin.sym} 1820 30 0 0 {name=l103 lab=srcring}
C {lab_pin.sym} 1820 0 0 0 {name=l104 lab=VSS}
C {asap7/nfet.sym} 1800 100 0 0 {name=NswRING model=nmos_lvt l=80n nfin=1 nf=1 m=8}
C {lab_pin.sym} 1820 70 0 0 {name=l105 lab=srcring}
C {lab_pin.sym} 1780 100 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1820 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l108 lab=VSS}
C {capa.sym} 1920 0 0 0 {name=CW13 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l109 lab=midring}
C {lab_pin.sym} 1920 30 0 0 {name=l110 lab=VSS}
C {capa.sym} 1920 100 0 0 {name=CW14 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l111 lab=srcring}
C {lab_pin.sym} 1920 130 0 0 {name=l112 lab=VSS}
T {Unit leg (2.5 uA), placed m times} -120 -260 0 0 0.3 0.3 {}
T {Top, 160n x 16 fins, stays saturated with its source near 0.13 V} -120 -200 0 0 0.25 0.25 {}
T {Bottom, 640n x 8 fins, is long to set that 0.13 V and hold the top device in cascode} -120 -170 0 0 0.25 0.25 {}
T {Switch, 80n x 1 fin, is long to keep the 31 off units under 0.02 uA at 125 C} -120 -140 0 0 0.25 0.25 {}
T {Fins are many because offset goes as 1/sqrt(fins) here, and length grows with them to keep the current density} -120 -110 0 0 0.25 0.25 {}
T {REF (m=4) takes IREF, the bits (m=1 to 16) sink ICP*IREF/4 and RING (m=8) sinks 2*IREF} 0 200 0 0 0.25 0.25 {}
T {The reference and ring legs carry the same switch, held on, to match the drop in every leg} 0 230 0 0 0.25 0.25 {}
