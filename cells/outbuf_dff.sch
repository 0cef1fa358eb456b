v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CK}
C {opin.sym} -400 80 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNC model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=CKB}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=NPC model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=CKB}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=CK}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VDD}
C {asap7/nfet.sym} 400 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=M}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=D}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VSS}
T {master open while CK low} 340 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=M}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=CK}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=D}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l4_20_-30 lab=MB}
C {lab_pin.sym} 780 0 0 0 {name=l4_-20_0 lab=M}
C {lab_pin.sym} 820 30 0 0 {name=l4_20_30 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l4_20_0 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l5_20_-30 lab=MB}
C {lab_pin.sym} 980 0 0 0 {name=l5_-20_0 lab=M}
C {lab_pin.sym} 1020 30 0 0 {name=l5_20_30 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l5_20_0 lab=VDD}
C {asap7/nfet.sym} 0 160 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_20_-30 lab=MF}
C {lab_pin.sym} -20 160 0 0 {name=l6_-20_0 lab=MB}
C {lab_pin.sym} 20 190 0 0 {name=l6_20_30 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l6_20_0 lab=VSS}
T {weak keeper} -60 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 160 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 130 0 0 {name=l7_20_-30 lab=MF}
C {lab_pin.sym} 180 160 0 0 {name=l7_-20_0 lab=MB}
C {lab_pin.sym} 220 190 0 0 {name=l7_20_30 lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l7_20_0 lab=VDD}
C {asap7/nfet.sym} 400 160 0 0 {name=NN4 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l8_20_-30 lab=M}
C {lab_pin.sym} 380 160 0 0 {name=l8_-20_0 lab=CK}
C {lab_pin.sym} 420 190 0 0 {name=l8_20_30 lab=MF}
C {lab_pin.sym} 420 160 0 0 {name=l8_20_0 lab=VSS}
C {asap7/pfet.sym} 600 160 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 130 0 0 {name=l9_20_-30 lab=M}
C {lab_pin.sym} 580 160 0 0 {name=l9_-20_0 lab=CKB}
C {lab_pin.sym} 620 190 0 0 {name=l9_20_30 lab=MF}
C {lab_pin.sym} 620 160 0 0 {name=l9_20_0 lab=VDD}
C {asap7/nfet.sym} 800 160 0 0 {name=NN5 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 130 0 0 {name=l10_20_-30 lab=S}
C {lab_pin.sym} 780 160 0 0 {name=l10_-20_0 lab=CK}
C {lab_pin.sym} 820 190 0 0 {name=l10_20_30 lab=MB}
C {lab_pin.sym} 820 160 0 0 {name=l10_20_0 lab=VSS}
T {slave open while CK high} 740 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 160 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 130 0 0 {name=l11_20_-30 lab=S}
C {lab_pin.sym} 980 160 0 0 {name=l11_-20_0 lab=CKB}
C {lab_pin.sym} 1020 190 0 0 {name=l11_20_30 lab=MB}
C {lab_pin.sym} 1020 160 0 0 {name=l11_20_0 lab=VDD}
C {asap7/nfet.sym} 0 320 0 0 {name=NN6 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 290 0 0 {name=l12_20_-30 lab=Q}
C {lab_pin.sym} -20 320 0 0 {name=l12_-20_0 lab=S}
C {lab_pin.sym} 20 350 0 0 {name=l12_20_30 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=l12_20_0 lab=VSS}
C {asap7/pfet.sym} 200 320 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 290 0 0 {name=l13_20_-30 lab=Q}
C {lab_pin.sym} 180 320 0 0 {name=l13_-20_0 lab=S}
C {lab_pin.sym} 220 350 0 0 {name=l13_20_30 lab=VDD}
C {lab_pin.sym} 220 320 0 0 {name=l13_20_0 lab=VDD}
C {asap7/nfet.sym} 400 320 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l14_20_-30 lab=SF}
C {lab_pin.sym} 380 320 0 0 {name=l14_-20_0 lab=Q}
C {lab_pin.sym} 420 350 0 0 {name=l14_20_30 lab=VSS}
C {lab_pin.sym} 420 320 0 0 {name=l14_20_0 lab=VSS}
C {asap7/pfet.sym} 600 320 0 0 {name=NP7 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 290 0 0 {name=l15_20_-30 lab=SF}
C {lab_pin.sym} 580 320 0 0 {name=l15_-20_0 lab=Q}
C {lab_pin.sym} 620 350 0 0 {name=l15_20_30 lab=VDD}
C {lab_pin.sym} 620 320 0 0 {name=l15_20_0 lab=VDD}
C {asap7/nfet.sym} 800 320 0 0 {name=NN8 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 290 0 0 {name=l16_20_-30 lab=S}
C {lab_pin.sym} 780 320 0 0 {name=l16_-20_0 lab=CKB}
C {lab_pin.sym} 820 350 0 0 {name=l16_20_30 lab=SF}
C {lab_pin.sym} 820 320 0 0 {name=l16_20_0 lab=VSS}
C {asap7/pfet.sym} 1000 320 0 0 {name=NP8 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 290 0 0 {name=l17_20_-30 lab=S}
C {lab_pin.sym} 980 320 0 0 {name=l17_-20_0 lab=CK}
C {lab_pin.sym} 1020 350 0 0 {name=l17_20_30 lab=SF}
C {lab_pin.sym} 1020 320 0 0 {name=l17_20_0 lab=VDD}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0p lab=CKB}
C {lab_pin.sym} 1400 30 0 0 {name=lc0m lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=lc1p lab=M}
C {lab_pin.sym} 1500 30 0 0 {name=lc1m lab=VSS}
C {capa.sym} 1600 0 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=lc2p lab=MB}
C {lab_pin.sym} 1600 30 0 0 {name=lc2m lab=VSS}
C {capa.sym} 1700 0 0 0 {name=C4 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1700 -30 0 0 {name=lc3p lab=MF}
C {lab_pin.sym} 1700 30 0 0 {name=lc3m lab=VSS}
C {capa.sym} 1800 0 0 0 {name=C5 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=lc4p lab=S}
C {lab_pin.sym} 1800 30 0 0 {name=lc4m lab=VSS}
C {capa.sym} 1900 0 0 0 {name=C6 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1900 -30 0 0 {name=lc5p lab=SF}
C {lab_pin.sym} 1900 30 0 0 {name=lc5m lab=VSS}
