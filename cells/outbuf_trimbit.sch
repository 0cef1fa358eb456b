v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=T}
C {ipin.sym} -400 40 0 0 {name=p2 lab=S}
C {ipin.sym} -400 80 0 0 {name=p3 lab=SB}
C {opin.sym} -400 120 0 0 {name=p4 lab=PUB1}
C {opin.sym} -400 160 0 0 {name=p5 lab=PDN1}
C {opin.sym} -400 200 0 0 {name=p6 lab=PUB2}
C {opin.sym} -400 240 0 0 {name=p7 lab=PDN2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNA1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=PUB2}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=T}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=M1}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {static decode} -60 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=M1}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=S}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VSS}
C {asap7/pfet.sym} 400 0 0 0 {name=NPA1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=PUB2}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=T}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VDD}
C {asap7/pfet.sym} 600 0 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=PUB2}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=S}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VDD}
C {asap7/nfet.sym} 800 0 0 0 {name=NNA2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l4_20_-30 lab=PUB1}
C {lab_pin.sym} 780 0 0 0 {name=l4_-20_0 lab=T}
C {lab_pin.sym} 820 30 0 0 {name=l4_20_30 lab=M2}
C {lab_pin.sym} 820 0 0 0 {name=l4_20_0 lab=VSS}
C {asap7/nfet.sym} 1000 0 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l5_20_-30 lab=M2}
C {lab_pin.sym} 980 0 0 0 {name=l5_-20_0 lab=SB}
C {lab_pin.sym} 1020 30 0 0 {name=l5_20_30 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l5_20_0 lab=VSS}
C {asap7/pfet.sym} 0 160 0 0 {name=NPA2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_20_-30 lab=PUB1}
C {lab_pin.sym} -20 160 0 0 {name=l6_-20_0 lab=T}
C {lab_pin.sym} 20 190 0 0 {name=l6_20_30 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l6_20_0 lab=VDD}
C {asap7/pfet.sym} 200 160 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 130 0 0 {name=l7_20_-30 lab=PUB1}
C {lab_pin.sym} 180 160 0 0 {name=l7_-20_0 lab=SB}
C {lab_pin.sym} 220 190 0 0 {name=l7_20_30 lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l7_20_0 lab=VDD}
C {asap7/nfet.sym} 400 160 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l8_20_-30 lab=PDN1}
C {lab_pin.sym} 380 160 0 0 {name=l8_-20_0 lab=PUB2}
C {lab_pin.sym} 420 190 0 0 {name=l8_20_30 lab=VSS}
C {lab_pin.sym} 420 160 0 0 {name=l8_20_0 lab=VSS}
C {asap7/pfet.sym} 600 160 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 130 0 0 {name=l9_20_-30 lab=PDN1}
C {lab_pin.sym} 580 160 0 0 {name=l9_-20_0 lab=PUB2}
C {lab_pin.sym} 620 190 0 0 {name=l9_20_30 lab=VDD}
C {lab_pin.sym} 620 160 0 0 {name=l9_20_0 lab=VDD}
C {asap7/nfet.sym} 800 160 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 130 0 0 {name=l10_20_-30 lab=PDN2}
C {lab_pin.sym} 780 160 0 0 {name=l10_-20_0 lab=PUB1}
C {lab_pin.sym} 820 190 0 0 {name=l10_20_30 lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l10_20_0 lab=VSS}
C {asap7/pfet.sym} 1000 160 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 1020 130 0 0 {name=l11_20_-30 lab=PDN2}
C {lab_pin.sym} 980 160 0 0 {name=l11_-20_0 lab=PUB1}
C {lab_pin.sym} 1020 190 0 0 {name=l11_20_30 lab=VDD}
C {lab_pin.sym} 1020 160 0 0 {name=l11_20_0 lab=VDD}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0p lab=M1}
C {lab_pin.sym} 1400 30 0 0 {name=lc0m lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=lc1p lab=M2}
C {lab_pin.sym} 1500 30 0 0 {name=lc1m lab=VSS}
