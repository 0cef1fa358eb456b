v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Merge of the three NAND3 outputs: parallel NMOS for the matched falling edge, the PMOS stack in three rotations} -400 -480 0 0 0.3 0.3 {}
T {The rotations give every input the same set of stack positions. C1 to C6 are the wires of the stack nodes.} -400 -420 0 0 0.25 0.25 {}
N -400 -300 320 -300 {lab=VDD}
N 320 -300 870 -300 {lab=VDD}
N 870 -300 1420 -300 {lab=VDD}
N 320 -300 320 -230 {lab=VDD}
N 870 -300 870 -230 {lab=VDD}
N 1420 -300 1420 -230 {lab=VDD}
N 320 -170 320 -150 {lab=S0B}
N 320 -150 320 -130 {lab=S0B}
N 320 -150 560 -150 {lab=S0B}
N 320 -70 320 -50 {lab=S0A}
N 320 -50 320 -30 {lab=S0A}
N 320 -50 620 -50 {lab=S0A}
N 870 -170 870 -150 {lab=S1B}
N 870 -150 870 -130 {lab=S1B}
N 870 -150 1110 -150 {lab=S1B}
N 870 -70 870 -50 {lab=S1A}
N 870 -50 870 -30 {lab=S1A}
N 870 -50 1170 -50 {lab=S1A}
N 1420 -170 1420 -150 {lab=S2B}
N 1420 -150 1420 -130 {lab=S2B}
N 1420 -150 1660 -150 {lab=S2B}
N 1420 -70 1420 -50 {lab=S2A}
N 1420 -50 1420 -30 {lab=S2A}
N 1420 -50 1720 -50 {lab=S2A}
N 320 30 320 180 {lab=Y}
N 870 30 870 180 {lab=Y}
N 1420 30 1420 180 {lab=Y}
N 20 230 20 180 {lab=Y}
N 520 230 520 180 {lab=Y}
N 1020 230 1020 180 {lab=Y}
N 20 180 320 180 {lab=Y}
N 320 180 520 180 {lab=Y}
N 520 180 870 180 {lab=Y}
N 870 180 1020 180 {lab=Y}
N 1020 180 1420 180 {lab=Y}
N 1420 180 1800 180 {lab=Y}
N -400 60 -60 60 {lab=A}
N -60 60 260 60 {lab=A}
N 260 60 770 60 {lab=A}
N 770 60 1340 60 {lab=A}
N -400 100 240 100 {lab=B}
N 240 100 460 100 {lab=B}
N 460 100 810 100 {lab=B}
N 810 100 1320 100 {lab=B}
N -400 140 220 140 {lab=C}
N 220 140 790 140 {lab=C}
N 790 140 960 140 {lab=C}
N 960 140 1360 140 {lab=C}
N 260 0 260 60 {lab=A}
N 260 0 280 0 {lab=A}
N 240 -100 240 100 {lab=B}
N 240 -100 280 -100 {lab=B}
N 220 -200 220 140 {lab=C}
N 220 -200 280 -200 {lab=C}
N 810 0 810 100 {lab=B}
N 810 0 830 0 {lab=B}
N 790 -100 790 140 {lab=C}
N 790 -100 830 -100 {lab=C}
N 770 -200 770 60 {lab=A}
N 770 -200 830 -200 {lab=A}
N 1360 0 1360 140 {lab=C}
N 1360 0 1380 0 {lab=C}
N 1340 -100 1340 60 {lab=A}
N 1340 -100 1380 -100 {lab=A}
N 1320 -200 1320 100 {lab=B}
N 1320 -200 1380 -200 {lab=B}
N -60 60 -60 260 {lab=A}
N -60 260 -20 260 {lab=A}
N 460 100 460 260 {lab=B}
N 460 260 480 260 {lab=B}
N 960 140 960 260 {lab=C}
N 960 260 980 260 {lab=C}
N 20 290 20 340 {lab=VSS}
N 520 290 520 340 {lab=VSS}
N 1020 290 1020 340 {lab=VSS}
N -400 340 20 340 {lab=VSS}
N 20 340 520 340 {lab=VSS}
N 520 340 1020 340 {lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p1 lab=A}
C {ipin.sym} -400 100 0 0 {name=p2 lab=B}
C {ipin.sym} -400 140 0 0 {name=p3 lab=C}
C {opin.sym} 1800 180 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -300 2 0 {name=p5 lab=VDD}
C {iopin.sym} -400 340 2 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 0 260 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 20 260 2 0 {name=l1 sig_type=std_logic lab=VSS}
T {32 fins: one per input, carries the matched falling edge} 140 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 260 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 520 260 2 0 {name=l2 sig_type=std_logic lab=VSS}
T {32 fins, as N1} 640 250 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1000 260 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 1020 260 2 0 {name=l3 sig_type=std_logic lab=VSS}
T {32 fins, as N1} 1140 250 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 0 2 1 {name=N4 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
T {16 fins: a third of the pull-up, rising edge only} 340 34 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -100 2 1 {name=N5 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 320 -100 2 0 {name=l5 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 450 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 300 -200 2 1 {name=N6 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 320 -200 2 0 {name=l6 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 450 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -150 0 0 {name=l7 sig_type=std_logic lab=S0B}
C {lab_wire.sym} 420 -50 0 0 {name=l8 sig_type=std_logic lab=S0A}
C {capa.sym} 560 -120 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 560 -90 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {capa.sym} 620 -20 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 620 10 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 850 0 2 1 {name=N7 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 870 0 2 0 {name=l9 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1000 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 850 -100 2 1 {name=N8 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 870 -100 2 0 {name=l10 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1000 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 850 -200 2 1 {name=N9 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 870 -200 2 0 {name=l11 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1000 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 970 -150 0 0 {name=l12 sig_type=std_logic lab=S1B}
C {lab_wire.sym} 970 -50 0 0 {name=l13 sig_type=std_logic lab=S1A}
C {capa.sym} 1110 -120 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1110 -90 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {capa.sym} 1170 -20 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1170 10 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 1400 0 2 1 {name=N10 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 1420 0 2 0 {name=l14 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1550 -10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -100 2 1 {name=N11 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 1420 -100 2 0 {name=l15 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1550 -110 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1400 -200 2 1 {name=N12 model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 1420 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {16 fins, as N4} 1550 -210 0 0 0.2 0.2 {}
C {lab_wire.sym} 1520 -150 0 0 {name=l17 sig_type=std_logic lab=S2B}
C {lab_wire.sym} 1520 -50 0 0 {name=l18 sig_type=std_logic lab=S2A}
C {capa.sym} 1660 -120 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1660 -90 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {capa.sym} 1720 -20 0 0 {name=C5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1720 10 2 0 {name=l24 sig_type=std_logic lab=VSS}
