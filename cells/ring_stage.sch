v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=B0}
C {ipin.sym} -200 200 0 0 {name=p6 lab=B1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=B2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=B3}
C {ipin.sym} -200 320 0 0 {name=p9 lab=B4}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=4 nf=1 m=192}
C {lab_pin.sym} 220 -30 0 0 {name=l0_d sig_type=std_logic lab=XP}
C {lab_pin.sym} 180 0 0 0 {name=l0_g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l0_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l0_b sig_type=std_logic lab=VDD}
T {768 fins at twice minimum length, edge matching and flicker noise} 240 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4 nf=1 m=72}
C {lab_pin.sym} 520 -30 0 0 {name=l1_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 0 0 0 {name=l1_g sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 30 0 0 {name=l1_s sig_type=std_logic lab=XP}
C {lab_pin.sym} 520 0 0 0 {name=l1_b sig_type=std_logic lab=VDD}
T {288 fins, matches the switching threshold of the next stage} 540 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 nf=1 m=72}
C {lab_pin.sym} 820 -30 0 0 {name=l2_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l2_g sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 30 0 0 {name=l2_s sig_type=std_logic lab=XN}
C {lab_pin.sym} 820 0 0 0 {name=l2_b sig_type=std_logic lab=VSS}
T {288 fins, matches the switching threshold of the next stage} 840 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 0 0 0 {name=N4 model=nmos_lvt l=40n nfin=4 nf=1 m=192}
C {lab_pin.sym} 1120 -30 0 0 {name=l3_d sig_type=std_logic lab=XN}
C {lab_pin.sym} 1080 0 0 0 {name=l3_g sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 30 0 0 {name=l3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l3_b sig_type=std_logic lab=VSS}
T {768 fins at twice minimum length, edge matching and flicker noise} 1140 40 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C13 value=\{590f*cspread\} m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l4_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1400 30 0 0 {name=l4_m sig_type=std_logic lab=VSS}
T {sets the fastest band} 1440 40 0 0 0.2 0.2 {}
C {capa.sym} 1700 0 0 0 {name=C1 value=\{68f*1*cspread\} m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l5_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1700 30 0 0 {name=l5_m sig_type=std_logic lab=K0}
T {band weight 1} 1740 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 nf=1 m=4}
C {lab_pin.sym} 220 170 0 0 {name=l6_d sig_type=std_logic lab=K0}
C {lab_pin.sym} 180 200 0 0 {name=l6_g sig_type=std_logic lab=B0}
C {lab_pin.sym} 220 230 0 0 {name=l6_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l6_b sig_type=std_logic lab=VSS}
T {16 fins per unit capacitor, RC well below a stage delay} 240 240 0 0 0.2 0.2 {}
C {capa.sym} 500 200 0 0 {name=C2 value=\{68f*2*cspread\} m=1}
C {lab_pin.sym} 500 170 0 0 {name=l7_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 230 0 0 {name=l7_m sig_type=std_logic lab=K1}
T {band weight 2} 540 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 820 170 0 0 {name=l8_d sig_type=std_logic lab=K1}
C {lab_pin.sym} 780 200 0 0 {name=l8_g sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 230 0 0 {name=l8_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l8_b sig_type=std_logic lab=VSS}
T {16 fins per unit capacitor, RC well below a stage delay} 840 240 0 0 0.2 0.2 {}
C {capa.sym} 1100 200 0 0 {name=C3 value=\{68f*4*cspread\} m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l9_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1100 230 0 0 {name=l9_m sig_type=std_logic lab=K2}
T {band weight 4} 1140 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=4 nf=1 m=16}
C {lab_pin.sym} 1420 170 0 0 {name=l10_d sig_type=std_logic lab=K2}
C {lab_pin.sym} 1380 200 0 0 {name=l10_g sig_type=std_logic lab=B2}
C {lab_pin.sym} 1420 230 0 0 {name=l10_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l10_b sig_type=std_logic lab=VSS}
T {16 fins per unit capacitor, RC well below a stage delay} 1440 240 0 0 0.2 0.2 {}
C {capa.sym} 1700 200 0 0 {name=C4 value=\{68f*8*cspread\} m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l11_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1700 230 0 0 {name=l11_m sig_type=std_logic lab=K3}
T {band weight 8} 1740 240 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 200 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=4 nf=1 m=32}
C {lab_pin.sym} 220 370 0 0 {name=l12_d sig_type=std_logic lab=K3}
C {lab_pin.sym} 180 400 0 0 {name=l12_g sig_type=std_logic lab=B3}
C {lab_pin.sym} 220 430 0 0 {name=l12_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l12_b sig_type=std_logic lab=VSS}
T {16 fins per unit capacitor, RC well below a stage delay} 240 440 0 0 0.2 0.2 {}
C {capa.sym} 500 400 0 0 {name=C5 value=\{68f*16*cspread\} m=1}
C {lab_pin.sym} 500 370 0 0 {name=l13_p sig_type=std_logic lab=OUT}
C {lab_pin.sym} 500 430 0 0 {name=l13_m sig_type=std_logic lab=K4}
T {band weight 16} 540 440 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 800 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 nf=1 m=64}
C {lab_pin.sym} 820 370 0 0 {name=l14_d sig_type=std_logic lab=K4}
C {lab_pin.sym} 780 400 0 0 {name=l14_g sig_type=std_logic lab=B4}
C {lab_pin.sym} 820 430 0 0 {name=l14_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l14_b sig_type=std_logic lab=VSS}
T {16 fins per unit capacitor, RC well below a stage delay} 840 440 0 0 0.2 0.2 {}
C {capa.sym} 1100 400 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l15_p sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 430 0 0 {name=l15_m sig_type=std_logic lab=VSS}
C {capa.sym} 1400 400 0 0 {name=C7 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l16_p sig_type=std_logic lab=XN}
C {lab_pin.sym} 1400 430 0 0 {name=l16_m sig_type=std_logic lab=VSS}
C {capa.sym} 1700 400 0 0 {name=C8 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l17_p sig_type=std_logic lab=K0}
C {lab_pin.sym} 1700 430 0 0 {name=l17_m sig_type=std_logic lab=VSS}
C {capa.sym} 200 600 0 0 {name=C9 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 200 570 0 0 {name=l18_p sig_type=std_logic lab=K1}
C {lab_pin.sym} 200 630 0 0 {name=l18_m sig_type=std_logic lab=VSS}
C {capa.sym} 500 600 0 0 {name=C10 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 500 570 0 0 {name=l19_p sig_type=std_logic lab=K2}
C {lab_pin.sym} 500 630 0 0 {name=l19_m sig_type=std_logic lab=VSS}
C {capa.sym} 800 600 0 0 {name=C11 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 800 570 0 0 {name=l20_p sig_type=std_logic lab=K3}
C {lab_pin.sym} 800 630 0 0 {name=l20_m sig_type=std_logic lab=VSS}
C {capa.sym} 1100 600 0 0 {name=C12 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l21_p sig_type=std_logic lab=K4}
C {lab_pin.sym} 1100 630 0 0 {name=l21_m sig_type=std_logic lab=VSS}
