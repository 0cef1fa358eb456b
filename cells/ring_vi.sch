v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 40 0 0 {name=p2 lab=IRING}
C {opin.sym} -200 80 0 0 {name=p3 lab=VBP}
C {opin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 220 -30 0 0 {name=l0_d sig_type=std_logic lab=IRING}
C {lab_pin.sym} 180 0 0 0 {name=l0_g sig_type=std_logic lab=IRING}
C {lab_pin.sym} 220 30 0 0 {name=l0_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l0_b sig_type=std_logic lab=VDD}
T {16 fins hold IRING near 0.37 V for the bias sink} 240 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 0 0 0 {name=N2 model=pmos_lvt l=40n nfin=4 nf=1 m=32}
C {lab_pin.sym} 520 -30 0 0 {name=l1_d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 0 0 0 {name=l1_g sig_type=std_logic lab=IRING}
C {lab_pin.sym} 520 30 0 0 {name=l1_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l1_b sig_type=std_logic lab=VDD}
T {fixed part, 8 x IRING} 540 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 820 -30 0 0 {name=l2_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 780 0 0 0 {name=l2_g sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 30 0 0 {name=l2_s sig_type=std_logic lab=SN}
C {lab_pin.sym} 820 0 0 0 {name=l2_b sig_type=std_logic lab=VSS}
T {rising half of the V-to-I} 840 40 0 0 0.2 0.2 {}
C {res.sym} 1100 0 0 0 {name=R1 value=\{14k*rspread\} m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l3_P sig_type=std_logic lab=SN}
C {lab_pin.sym} 1100 30 0 0 {name=l3_M sig_type=std_logic lab=VSS}
T {degeneration, sets Kvco with R2 and tracks IREF} 1140 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 0 0 0 {name=N4 model=pmos_lvt l=40n nfin=4 nf=1 m=2}
C {lab_pin.sym} 1420 -30 0 0 {name=l4_d sig_type=std_logic lab=DN}
C {lab_pin.sym} 1380 0 0 0 {name=l4_g sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 30 0 0 {name=l4_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l4_b sig_type=std_logic lab=VDD}
T {diode of the rising half} 1440 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1700 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 1720 -30 0 0 {name=l5_d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 0 0 0 {name=l5_g sig_type=std_logic lab=DN}
C {lab_pin.sym} 1720 30 0 0 {name=l5_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 0 0 0 {name=l5_b sig_type=std_logic lab=VDD}
T {adds twice the rising half to VBN} 1740 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 200 0 0 {name=N6 model=pmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 220 170 0 0 {name=l6_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 180 200 0 0 {name=l6_g sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 230 0 0 {name=l6_s sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 200 0 0 {name=l6_b sig_type=std_logic lab=VDD}
T {falling half of the V-to-I} 240 240 0 0 0.2 0.2 {}
C {res.sym} 500 200 0 0 {name=R2 value=\{14k*rspread\} m=1}
C {lab_pin.sym} 500 170 0 0 {name=l7_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 230 0 0 {name=l7_M sig_type=std_logic lab=SP}
T {degeneration, sets Kvco with R1 and tracks IREF} 540 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N7 model=nmos_lvt l=40n nfin=4 nf=1 m=2}
C {lab_pin.sym} 820 170 0 0 {name=l8_d sig_type=std_logic lab=DP}
C {lab_pin.sym} 780 200 0 0 {name=l8_g sig_type=std_logic lab=DP}
C {lab_pin.sym} 820 230 0 0 {name=l8_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l8_b sig_type=std_logic lab=VSS}
T {diode of the falling half} 840 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 200 0 0 {name=N8 model=nmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 1120 170 0 0 {name=l9_d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1080 200 0 0 {name=l9_g sig_type=std_logic lab=DP}
C {lab_pin.sym} 1120 230 0 0 {name=l9_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l9_b sig_type=std_logic lab=VSS}
T {takes twice the falling half from VBN} 1140 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N9 model=nmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 1420 170 0 0 {name=l10_d sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1380 200 0 0 {name=l10_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1420 230 0 0 {name=l10_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l10_b sig_type=std_logic lab=VSS}
T {1:48 reference of the starve NMOS} 1440 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1700 200 0 0 {name=N10 model=nmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 1720 170 0 0 {name=l11_d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1680 200 0 0 {name=l11_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 230 0 0 {name=l11_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 200 0 0 {name=l11_b sig_type=std_logic lab=VSS}
T {copies the total to the PMOS side} 1740 240 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 400 0 0 {name=N11 model=pmos_lvt l=40n nfin=4 nf=1 m=4}
C {lab_pin.sym} 220 370 0 0 {name=l12_d sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 400 0 0 {name=l12_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 430 0 0 {name=l12_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l12_b sig_type=std_logic lab=VDD}
T {1:48 reference of the starve PMOS} 240 440 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 500 370 0 0 {name=l13_p sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 430 0 0 {name=l13_m sig_type=std_logic lab=VSS}
C {capa.sym} 800 400 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 800 370 0 0 {name=l14_p sig_type=std_logic lab=DN}
C {lab_pin.sym} 800 430 0 0 {name=l14_m sig_type=std_logic lab=VSS}
C {capa.sym} 1100 400 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l15_p sig_type=std_logic lab=SP}
C {lab_pin.sym} 1100 430 0 0 {name=l15_m sig_type=std_logic lab=VSS}
C {capa.sym} 1400 400 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l16_p sig_type=std_logic lab=DP}
C {lab_pin.sym} 1400 430 0 0 {name=l16_m sig_type=std_logic lab=VSS}
