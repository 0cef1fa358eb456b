v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PUB0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PUB1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PUB2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PUB3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PUB4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PDN0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PDN1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PDN2}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PDN3}
C {ipin.sym} -400 440 0 0 {name=p12 lab=PDN4}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NN model=nmos_lvt l=20n nfin=12 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {sets the untrimmed edge} -60 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NP model=pmos_lvt l=20n nfin=12 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VDD}
C {asap7/pfet.sym} 400 0 0 0 {name=NPI0 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=A}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=UP0}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VDD}
T {leg weight 1} 340 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 0 0 0 {name=NPS0 model=pmos_lvt l=1.25u nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=UP0}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=PUB0}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VDD}
T {long switch sets the leg current} 540 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=NNI0 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l4_20_-30 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l4_-20_0 lab=A}
C {lab_pin.sym} 820 30 0 0 {name=l4_20_30 lab=DN0}
C {lab_pin.sym} 820 0 0 0 {name=l4_20_0 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NNS0 model=nmos_lvt l=2u nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l5_20_-30 lab=DN0}
C {lab_pin.sym} 980 0 0 0 {name=l5_-20_0 lab=PDN0}
C {lab_pin.sym} 1020 30 0 0 {name=l5_20_30 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l5_20_0 lab=VSS}
C {asap7/pfet.sym} 0 160 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=1 nf=1 m=2}
C {lab_pin.sym} 20 130 0 0 {name=l6_20_-30 lab=Y}
C {lab_pin.sym} -20 160 0 0 {name=l6_-20_0 lab=A}
C {lab_pin.sym} 20 190 0 0 {name=l6_20_30 lab=UP1}
C {lab_pin.sym} 20 160 0 0 {name=l6_20_0 lab=VDD}
T {leg weight 2} -60 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 160 0 0 {name=NPS1 model=pmos_lvt l=1.25u nfin=1 nf=1 m=2}
C {lab_pin.sym} 220 130 0 0 {name=l7_20_-30 lab=UP1}
C {lab_pin.sym} 180 160 0 0 {name=l7_-20_0 lab=PUB1}
C {lab_pin.sym} 220 190 0 0 {name=l7_20_30 lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l7_20_0 lab=VDD}
T {long switch sets the leg current} 140 200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 160 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=1 nf=1 m=2}
C {lab_pin.sym} 420 130 0 0 {name=l8_20_-30 lab=Y}
C {lab_pin.sym} 380 160 0 0 {name=l8_-20_0 lab=A}
C {lab_pin.sym} 420 190 0 0 {name=l8_20_30 lab=DN1}
C {lab_pin.sym} 420 160 0 0 {name=l8_20_0 lab=VSS}
C {asap7/nfet.sym} 600 160 0 0 {name=NNS1 model=nmos_lvt l=2u nfin=1 nf=1 m=2}
C {lab_pin.sym} 620 130 0 0 {name=l9_20_-30 lab=DN1}
C {lab_pin.sym} 580 160 0 0 {name=l9_-20_0 lab=PDN1}
C {lab_pin.sym} 620 190 0 0 {name=l9_20_30 lab=VSS}
C {lab_pin.sym} 620 160 0 0 {name=l9_20_0 lab=VSS}
C {asap7/pfet.sym} 800 160 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=1 nf=1 m=4}
C {lab_pin.sym} 820 130 0 0 {name=l10_20_-30 lab=Y}
C {lab_pin.sym} 780 160 0 0 {name=l10_-20_0 lab=A}
C {lab_pin.sym} 820 190 0 0 {name=l10_20_30 lab=UP2}
C {lab_pin.sym} 820 160 0 0 {name=l10_20_0 lab=VDD}
T {leg weight 4} 740 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 160 0 0 {name=NPS2 model=pmos_lvt l=1.25u nfin=1 nf=1 m=4}
C {lab_pin.sym} 1020 130 0 0 {name=l11_20_-30 lab=UP2}
C {lab_pin.sym} 980 160 0 0 {name=l11_-20_0 lab=PUB2}
C {lab_pin.sym} 1020 190 0 0 {name=l11_20_30 lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l11_20_0 lab=VDD}
T {long switch sets the leg current} 940 200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 320 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=1 nf=1 m=4}
C {lab_pin.sym} 20 290 0 0 {name=l12_20_-30 lab=Y}
C {lab_pin.sym} -20 320 0 0 {name=l12_-20_0 lab=A}
C {lab_pin.sym} 20 350 0 0 {name=l12_20_30 lab=DN2}
C {lab_pin.sym} 20 320 0 0 {name=l12_20_0 lab=VSS}
C {asap7/nfet.sym} 200 320 0 0 {name=NNS2 model=nmos_lvt l=2u nfin=1 nf=1 m=4}
C {lab_pin.sym} 220 290 0 0 {name=l13_20_-30 lab=DN2}
C {lab_pin.sym} 180 320 0 0 {name=l13_-20_0 lab=PDN2}
C {lab_pin.sym} 220 350 0 0 {name=l13_20_30 lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l13_20_0 lab=VSS}
C {asap7/pfet.sym} 400 320 0 0 {name=NPI3 model=pmos_lvt l=20n nfin=1 nf=1 m=8}
C {lab_pin.sym} 420 290 0 0 {name=l14_20_-30 lab=Y}
C {lab_pin.sym} 380 320 0 0 {name=l14_-20_0 lab=A}
C {lab_pin.sym} 420 350 0 0 {name=l14_20_30 lab=UP3}
C {lab_pin.sym} 420 320 0 0 {name=l14_20_0 lab=VDD}
T {leg weight 8} 340 360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 320 0 0 {name=NPS3 model=pmos_lvt l=1.25u nfin=1 nf=1 m=8}
C {lab_pin.sym} 620 290 0 0 {name=l15_20_-30 lab=UP3}
C {lab_pin.sym} 580 320 0 0 {name=l15_-20_0 lab=PUB3}
C {lab_pin.sym} 620 350 0 0 {name=l15_20_30 lab=VDD}
C {lab_pin.sym} 620 320 0 0 {name=l15_20_0 lab=VDD}
T {long switch sets the leg current} 540 360 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 320 0 0 {name=NNI3 model=nmos_lvt l=20n nfin=1 nf=1 m=8}
C {lab_pin.sym} 820 290 0 0 {name=l16_20_-30 lab=Y}
C {lab_pin.sym} 780 320 0 0 {name=l16_-20_0 lab=A}
C {lab_pin.sym} 820 350 0 0 {name=l16_20_30 lab=DN3}
C {lab_pin.sym} 820 320 0 0 {name=l16_20_0 lab=VSS}
C {asap7/nfet.sym} 1000 320 0 0 {name=NNS3 model=nmos_lvt l=2u nfin=1 nf=1 m=8}
C {lab_pin.sym} 1020 290 0 0 {name=l17_20_-30 lab=DN3}
C {lab_pin.sym} 980 320 0 0 {name=l17_-20_0 lab=PDN3}
C {lab_pin.sym} 1020 350 0 0 {name=l17_20_30 lab=VSS}
C {lab_pin.sym} 1020 320 0 0 {name=l17_20_0 lab=VSS}
C {asap7/pfet.sym} 0 480 0 0 {name=NPI4 model=pmos_lvt l=20n nfin=1 nf=1 m=16}
C {lab_pin.sym} 20 450 0 0 {name=l18_20_-30 lab=Y}
C {lab_pin.sym} -20 480 0 0 {name=l18_-20_0 lab=A}
C {lab_pin.sym} 20 510 0 0 {name=l18_20_30 lab=UP4}
C {lab_pin.sym} 20 480 0 0 {name=l18_20_0 lab=VDD}
T {leg weight 16} -60 520 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 480 0 0 {name=NPS4 model=pmos_lvt l=1.25u nfin=1 nf=1 m=16}
C {lab_pin.sym} 220 450 0 0 {name=l19_20_-30 lab=UP4}
C {lab_pin.sym} 180 480 0 0 {name=l19_-20_0 lab=PUB4}
C {lab_pin.sym} 220 510 0 0 {name=l19_20_30 lab=VDD}
C {lab_pin.sym} 220 480 0 0 {name=l19_20_0 lab=VDD}
T {long switch sets the leg current} 140 520 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 480 0 0 {name=NNI4 model=nmos_lvt l=20n nfin=1 nf=1 m=16}
C {lab_pin.sym} 420 450 0 0 {name=l20_20_-30 lab=Y}
C {lab_pin.sym} 380 480 0 0 {name=l20_-20_0 lab=A}
C {lab_pin.sym} 420 510 0 0 {name=l20_20_30 lab=DN4}
C {lab_pin.sym} 420 480 0 0 {name=l20_20_0 lab=VSS}
C {asap7/nfet.sym} 600 480 0 0 {name=NNS4 model=nmos_lvt l=2u nfin=1 nf=1 m=16}
C {lab_pin.sym} 620 450 0 0 {name=l21_20_-30 lab=DN4}
C {lab_pin.sym} 580 480 0 0 {name=l21_-20_0 lab=PDN4}
C {lab_pin.sym} 620 510 0 0 {name=l21_20_30 lab=VSS}
C {lab_pin.sym} 620 480 0 0 {name=l21_20_0 lab=VSS}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0p lab=UP0}
C {lab_pin.sym} 1400 30 0 0 {name=lc0m lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=lc1p lab=DN0}
C {lab_pin.sym} 1500 30 0 0 {name=lc1m lab=VSS}
C {capa.sym} 1600 0 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=lc2p lab=UP1}
C {lab_pin.sym} 1600 30 0 0 {name=lc2m lab=VSS}
C {capa.sym} 1700 0 0 0 {name=C4 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1700 -30 0 0 {name=lc3p lab=DN1}
C {lab_pin.sym} 1700 30 0 0 {name=lc3m lab=VSS}
C {capa.sym} 1800 0 0 0 {name=C5 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1800 -30 0 0 {name=lc4p lab=UP2}
C {lab_pin.sym} 1800 30 0 0 {name=lc4m lab=VSS}
C {capa.sym} 1900 0 0 0 {name=C6 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1900 -30 0 0 {name=lc5p lab=DN2}
C {lab_pin.sym} 1900 30 0 0 {name=lc5m lab=VSS}
C {capa.sym} 1400 200 0 0 {name=C7 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 170 0 0 {name=lc6p lab=UP3}
C {lab_pin.sym} 1400 230 0 0 {name=lc6m lab=VSS}
C {capa.sym} 1500 200 0 0 {name=C8 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1500 170 0 0 {name=lc7p lab=DN3}
C {lab_pin.sym} 1500 230 0 0 {name=lc7m lab=VSS}
C {capa.sym} 1600 200 0 0 {name=C9 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1600 170 0 0 {name=lc8p lab=UP4}
C {lab_pin.sym} 1600 230 0 0 {name=lc8m lab=VSS}
C {capa.sym} 1700 200 0 0 {name=C10 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1700 170 0 0 {name=lc9p lab=DN4}
C {lab_pin.sym} 1700 230 0 0 {name=lc9m lab=VSS}
