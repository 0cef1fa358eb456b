v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {asap7/pfet.sym} 200 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4 nf=1 m=50}
C {lab_pin.sym} 220 -30 0 0 {name=l0_d sig_type=std_logic lab=MID}
C {lab_pin.sym} 180 0 0 0 {name=l0_g sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l0_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l0_b sig_type=std_logic lab=VDD}
T {200 fins, threshold matching on the slow ring edge} 240 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=1 m=50}
C {lab_pin.sym} 520 -30 0 0 {name=l1_d sig_type=std_logic lab=MID}
C {lab_pin.sym} 480 0 0 0 {name=l1_g sig_type=std_logic lab=IN}
C {lab_pin.sym} 520 30 0 0 {name=l1_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l1_b sig_type=std_logic lab=VSS}
T {200 fins, threshold matching on the slow ring edge} 540 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 820 -30 0 0 {name=l2_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l2_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 820 30 0 0 {name=l2_s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l2_b sig_type=std_logic lab=VDD}
T {drives two NAND2 inputs and 1 fF} 840 40 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1100 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 1120 -30 0 0 {name=l3_d sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 0 0 0 {name=l3_g sig_type=std_logic lab=MID}
C {lab_pin.sym} 1120 30 0 0 {name=l3_s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 0 0 0 {name=l3_b sig_type=std_logic lab=VSS}
T {drives two NAND2 inputs and 1 fF} 1140 40 0 0 0.2 0.2 {}
C {capa.sym} 1400 0 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l4_p sig_type=std_logic lab=MID}
C {lab_pin.sym} 1400 30 0 0 {name=l4_m sig_type=std_logic lab=VSS}
