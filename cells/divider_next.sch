v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Next state of the first stage} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {ipin.sym} -400 40 0 0 {name=p2 lab=B}
C {ipin.sym} -400 80 0 0 {name=p3 lab=C}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {ipin.sym} -400 160 0 0 {name=p5 lab=E}
C {ipin.sym} -400 200 0 0 {name=p6 lab=F}
C {opin.sym} -400 240 0 0 {name=p7 lab=Y}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NA model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} 30 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 0 0 0 {name=NB model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 fin: drives one D input} 230 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 0 0 0 {name=NC model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=XC}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 430 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 0 0 0 {name=ND model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=XC}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 630 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=NE model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=E}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=XE}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 830 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 0 0 0 {name=NF model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=XE}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=F}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 1030 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 200 0 0 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=Y1}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 30 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 200 0 0 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 220 170 0 0 {name=l29 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 180 200 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 230 0 0 {name=l31 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 230 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 200 0 0 {name=NPC model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 380 200 0 0 {name=l34 sig_type=std_logic lab=C}
C {lab_pin.sym} 420 230 0 0 {name=l35 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 420 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 430 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 200 0 0 {name=NPD model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 580 200 0 0 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 230 0 0 {name=l39 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 630 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 200 0 0 {name=NPE model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 820 170 0 0 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 780 200 0 0 {name=l42 sig_type=std_logic lab=E}
C {lab_pin.sym} 820 230 0 0 {name=l43 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 820 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 830 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 200 0 0 {name=NPF model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 1020 170 0 0 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 200 0 0 {name=l46 sig_type=std_logic lab=F}
C {lab_pin.sym} 1020 230 0 0 {name=l47 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 1020 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 1030 240 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 0 470 0 0 {name=l49 sig_type=std_logic lab=XC}
C {lab_pin.sym} 0 530 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {capa.sym} 100 500 0 0 {name=C2 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 100 470 0 0 {name=l51 sig_type=std_logic lab=XE}
C {lab_pin.sym} 100 530 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 200 500 0 0 {name=C3 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 200 470 0 0 {name=l53 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 200 530 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {capa.sym} 300 500 0 0 {name=C4 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 300 470 0 0 {name=l55 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 300 530 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {capa.sym} 400 500 0 0 {name=C5 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 400 470 0 0 {name=l57 sig_type=std_logic lab=Y3}
C {lab_pin.sym} 400 530 0 0 {name=l58 sig_type=std_logic lab=VSS}
