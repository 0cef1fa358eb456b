v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Merge of three edge gates: parallel PMOS for the matched rising edge, the NMOS stack in three rotations} -400 -480 0 0 0.3 0.3 {}
T {The rotations give every input the same set of stack positions. C1 to C6 are the wires of the stack nodes.} -400 -420 0 0 0.25 0.25 {}
N -400 -340 20 -340 {lab=VDD}
N 20 -340 520 -340 {lab=VDD}
N 520 -340 1020 -340 {lab=VDD}
N 20 -340 20 -290 {lab=VDD}
N 520 -340 520 -290 {lab=VDD}
N 1020 -340 1020 -290 {lab=VDD}
N 20 -230 20 -180 {lab=Y}
N 520 -230 520 -180 {lab=Y}
N 1020 -230 1020 -180 {lab=Y}
N 20 -180 320 -180 {lab=Y}
N 320 -180 520 -180 {lab=Y}
N 520 -180 870 -180 {lab=Y}
N 870 -180 1020 -180 {lab=Y}
N 1020 -180 1420 -180 {lab=Y}
N 1420 -180 1800 -180 {lab=Y}
N 320 -180 320 -30 {lab=Y}
N 870 -180 870 -30 {lab=Y}
N 1420 -180 1420 -30 {lab=Y}
N -400 -140 -60 -140 {lab=A}
N -60 -140 260 -140 {lab=A}
N 260 -140 770 -140 {lab=A}
N 770 -140 1340 -140 {lab=A}
N -400 -100 240 -100 {lab=B}
N 240 -100 460 -100 {lab=B}
N 460 -100 810 -100 {lab=B}
N 810 -100 1320 -100 {lab=B}
N -400 -60 220 -60 {lab=C}
N 220 -60 790 -60 {lab=C}
N 790 -60 960 -60 {lab=C}
N 960 -60 1360 -60 {lab=C}
N -60 -260 -60 -140 {lab=A}
N -60 -260 -20 -260 {lab=A}
N 460 -260 460 -100 {lab=B}
N 460 -260 480 -260 {lab=B}
N 960 -260 960 -60 {lab=C}
N 960 -260 980 -260 {lab=C}
N 260 -140 260 0 {lab=A}
N 260 0 280 0 {lab=A}
N 240 -100 240 100 {lab=B}
N 240 100 280 100 {lab=B}
N 220 -60 220 200 {lab=C}
N 220 200 280 200 {lab=C}
N 810 -100 810 0 {lab=B}
N 810 0 830 0 {lab=B}
N 790 -60 790 100 {lab=C}
N 790 100 830 100 {lab=C}
N 770 -140 770 200 {lab=A}
N 770 200 830 200 {lab=A}
N 1360 -60 1360 0 {lab=C}
N 1360 0 1380 0 {lab=C}
N 1340 -140 1340 100 {lab=A}
N 1340 100 1380 100 {lab=A}
N 1320 -100 1320 200 {lab=B}
N 1320 200 1380 200 {lab=B}
N 320 30 320 50 {lab=S0A}
N 320 50 320 70 {lab=S0A}
N 320 50 620 50 {lab=S0A}
N 320 130 320 150 {lab=S0B}
N 320 150 320 170 {lab=S0B}
N 320 150 560 150 {lab=S0B}
N 870 30 870 50 {lab=S1A}
N 870 50 870 70 {lab=S1A}
N 870 50 1170 50 {lab=S1A}
N 870 130 870 150 {lab=S1B}
N 870 150 870 170 {lab=S1B}
N 870 150 1110 150 {lab=S1B}
N 1420 30 1420 50 {lab=S2A}
N 1420 50 1420 70 {lab=S2A}
N 1420 50 1720 50 {lab=S2A}
N 1420 130 1420 150 {lab=S2B}
N 1420 150 1420 170 {lab=S2B}
N 1420 150 1660 150 {lab=S2B}
N 320 230 320 300 {lab=VSS}
N 870 230 870 300 {lab=VSS}
N 1420 230 1420 300 {lab=VSS}
N 620 110 620 300 {lab=VSS}
N 560 210 560 300 {lab=VSS}
N 1170 110 1170 300 {lab=VSS}
N 1110 210 1110 300 {lab=VSS}
N 1720 110 1720 300 {lab=VSS}
N 1660 210 1660 300 {lab=VSS}
N -400 300 320 300 {lab=VSS}
N 320 300 560 300 {lab=VSS}
N 560 300 620 300 {lab=VSS}
N 620 300 870 300 {lab=VSS}
N 870 300 1110 300 {lab=VSS}
N 1110 300 1170 300 {lab=VSS}
N 1170 300 1420 300 {lab=VSS}
N 1420 300 1660 300 {lab=VSS}
N 1660 300 1720 300 {lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -100 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=C}
C {opin.sym} 1800 -180 0 0 {name=p4 lab=Y}
C {iopin.sym} -400 -340 2 0 {name=p5 lab=VDD}
C {iopin.sym} -400 300 2 0 {name=p6 lab=VSS}
C {asap7/pfet.sym} 0 -260 2 1 {name=N1 model=pmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 20 -260 2 0 {name=l1 sig_type=std_logic lab=VDD}
T {32 fins: one per input, carries the matched rising edge} 140 -285 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 -260 2 1 {name=N2 model=pmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 520 -260 2 0 {name=l2 sig_type=std_logic lab=VDD}
T {32 fins, as N1} 640 -285 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1000 -260 2 1 {name=N3 model=pmos_lvt l=20n nfin=4 nf=8 m=1}
C {lab_pin.sym} 1020 -260 2 0 {name=l3 sig_type=std_logic lab=VDD}
T {32 fins, as N1} 1140 -285 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 320 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {8 fins: a third of the pull-down, falling edge only} 450 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 320 100 2 0 {name=l5 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 450 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 300 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 320 200 2 0 {name=l6 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 450 190 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 50 0 0 {name=l7 sig_type=std_logic lab=S0A}
C {lab_wire.sym} 420 150 0 0 {name=l8 sig_type=std_logic lab=S0B}
C {capa.sym} 620 80 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 560 180 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {asap7/nfet.sym} 850 0 0 0 {name=N7 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 870 0 2 0 {name=l9 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1000 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 850 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 870 100 2 0 {name=l10 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1000 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 850 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 870 200 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1000 190 0 0 0.2 0.2 {}
C {lab_wire.sym} 970 50 0 0 {name=l12 sig_type=std_logic lab=S1A}
C {lab_wire.sym} 970 150 0 0 {name=l13 sig_type=std_logic lab=S1B}
C {capa.sym} 1170 80 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 1110 180 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {asap7/nfet.sym} 1400 0 0 0 {name=N10 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1420 0 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1550 -10 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 100 0 0 {name=N11 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1420 100 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1550 90 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1400 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 1420 200 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {8 fins, as N4} 1550 190 0 0 0.2 0.2 {}
C {lab_wire.sym} 1520 50 0 0 {name=l17 sig_type=std_logic lab=S2A}
C {lab_wire.sym} 1520 150 0 0 {name=l18 sig_type=std_logic lab=S2B}
C {capa.sym} 1720 80 0 0 {name=C5 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 1660 180 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
