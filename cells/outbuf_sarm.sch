v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INP}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INN}
C {opin.sym} -400 120 0 0 {name=p4 lab=OP}
C {opin.sym} -400 160 0 0 {name=p5 lab=ON}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNT model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0_20_-30 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l0_-20_0 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l0_20_30 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l0_20_0 lab=VSS}
T {tail} -60 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=NNIP model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l1_20_-30 lab=DP}
C {lab_pin.sym} 180 0 0 0 {name=l1_-20_0 lab=INP}
C {lab_pin.sym} 220 30 0 0 {name=l1_20_30 lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l1_20_0 lab=VSS}
T {input pair, longer for matching} 140 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=NNIN model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l2_20_-30 lab=DN}
C {lab_pin.sym} 380 0 0 0 {name=l2_-20_0 lab=INN}
C {lab_pin.sym} 420 30 0 0 {name=l2_20_30 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l2_20_0 lab=VSS}
C {asap7/nfet.sym} 600 0 0 0 {name=NNLP model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l3_20_-30 lab=OP}
C {lab_pin.sym} 580 0 0 0 {name=l3_-20_0 lab=ON}
C {lab_pin.sym} 620 30 0 0 {name=l3_20_30 lab=DP}
C {lab_pin.sym} 620 0 0 0 {name=l3_20_0 lab=VSS}
C {asap7/nfet.sym} 800 0 0 0 {name=NNLN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l4_20_-30 lab=ON}
C {lab_pin.sym} 780 0 0 0 {name=l4_-20_0 lab=OP}
C {lab_pin.sym} 820 30 0 0 {name=l4_20_30 lab=DN}
C {lab_pin.sym} 820 0 0 0 {name=l4_20_0 lab=VSS}
C {asap7/pfet.sym} 1000 0 0 0 {name=NPLP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l5_20_-30 lab=OP}
C {lab_pin.sym} 980 0 0 0 {name=l5_-20_0 lab=ON}
C {lab_pin.sym} 1020 30 0 0 {name=l5_20_30 lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l5_20_0 lab=VDD}
C {asap7/pfet.sym} 0 160 0 0 {name=NPLN model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 130 0 0 {name=l6_20_-30 lab=ON}
C {lab_pin.sym} -20 160 0 0 {name=l6_-20_0 lab=OP}
C {lab_pin.sym} 20 190 0 0 {name=l6_20_30 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l6_20_0 lab=VDD}
C {asap7/pfet.sym} 200 160 0 0 {name=NPRP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 130 0 0 {name=l7_20_-30 lab=OP}
C {lab_pin.sym} 180 160 0 0 {name=l7_-20_0 lab=CK}
C {lab_pin.sym} 220 190 0 0 {name=l7_20_30 lab=VDD}
C {lab_pin.sym} 220 160 0 0 {name=l7_20_0 lab=VDD}
T {reset} 140 200 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 160 0 0 {name=NPRN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l8_20_-30 lab=ON}
C {lab_pin.sym} 380 160 0 0 {name=l8_-20_0 lab=CK}
C {lab_pin.sym} 420 190 0 0 {name=l8_20_30 lab=VDD}
C {lab_pin.sym} 420 160 0 0 {name=l8_20_0 lab=VDD}
C {asap7/pfet.sym} 600 160 0 0 {name=NPDP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 620 130 0 0 {name=l9_20_-30 lab=DP}
C {lab_pin.sym} 580 160 0 0 {name=l9_-20_0 lab=CK}
C {lab_pin.sym} 620 190 0 0 {name=l9_20_30 lab=VDD}
C {lab_pin.sym} 620 160 0 0 {name=l9_20_0 lab=VDD}
C {asap7/pfet.sym} 800 160 0 0 {name=NPDN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 820 130 0 0 {name=l10_20_-30 lab=DN}
C {lab_pin.sym} 780 160 0 0 {name=l10_-20_0 lab=CK}
C {lab_pin.sym} 820 190 0 0 {name=l10_20_30 lab=VDD}
C {lab_pin.sym} 820 160 0 0 {name=l10_20_0 lab=VDD}
C {capa.sym} 1400 0 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1400 -30 0 0 {name=lc0p lab=TAIL}
C {lab_pin.sym} 1400 30 0 0 {name=lc0m lab=VSS}
C {capa.sym} 1500 0 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1500 -30 0 0 {name=lc1p lab=DP}
C {lab_pin.sym} 1500 30 0 0 {name=lc1m lab=VSS}
C {capa.sym} 1600 0 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1600 -30 0 0 {name=lc2p lab=DN}
C {lab_pin.sym} 1600 30 0 0 {name=lc2m lab=VSS}
