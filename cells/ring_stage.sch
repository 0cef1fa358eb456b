v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring stage: current-starved inverter with a 5-bit bank on its output} -300 -420 0 0 0.4 0.4 {}
T {Starved through its whole swing: the switches are wide enough that the starve devices set both edges.} -300 -380 0 0 0.2 0.2 {}
N -300 -280 20 -280 {lab=VDD}
N 20 -280 20 -250 {lab=VDD}
N 20 -190 20 -170 {lab=XP}
N 20 -170 20 -150 {lab=XP}
N 20 -170 100 -170 {lab=XP}
N 100 -170 100 -140 {lab=XP}
N -300 -220 -20 -220 {lab=VBP}
N -300 -60 -80 -60 {lab=IN}
N -80 -120 -80 -60 {lab=IN}
N -80 -60 -80 0 {lab=IN}
N -80 -120 -20 -120 {lab=IN}
N -80 0 -20 0 {lab=IN}
N 20 -90 20 -60 {lab=OUT}
N 20 -60 20 -30 {lab=OUT}
N 20 -60 200 -60 {lab=OUT}
N 200 -60 320 -60 {lab=OUT}
N 320 -60 440 -60 {lab=OUT}
N 440 -60 560 -60 {lab=OUT}
N 560 -60 680 -60 {lab=OUT}
N 680 -60 800 -60 {lab=OUT}
N 800 -60 900 -60 {lab=OUT}
N 200 -60 200 -30 {lab=OUT}
N 320 -60 320 -30 {lab=OUT}
N 440 -60 440 -30 {lab=OUT}
N 560 -60 560 -30 {lab=OUT}
N 680 -60 680 -30 {lab=OUT}
N 800 -60 800 -30 {lab=OUT}
N 20 30 20 50 {lab=XN}
N 20 50 20 70 {lab=XN}
N 20 50 100 50 {lab=XN}
N 100 50 100 80 {lab=XN}
N -300 100 -20 100 {lab=VBN}
N 320 30 320 50 {lab=K0}
N 320 50 320 70 {lab=K0}
N 320 50 350 50 {lab=K0}
N 440 30 440 50 {lab=K1}
N 440 50 440 70 {lab=K1}
N 440 50 470 50 {lab=K1}
N 560 30 560 50 {lab=K2}
N 560 50 560 70 {lab=K2}
N 560 50 590 50 {lab=K2}
N 680 30 680 50 {lab=K3}
N 680 50 680 70 {lab=K3}
N 680 50 710 50 {lab=K3}
N 800 30 800 50 {lab=K4}
N 800 50 800 70 {lab=K4}
N 800 50 830 50 {lab=K4}
N 260 100 280 100 {lab=B0}
N 380 100 400 100 {lab=B1}
N 500 100 520 100 {lab=B2}
N 620 100 640 100 {lab=B3}
N 740 100 760 100 {lab=B4}
N 20 130 20 220 {lab=VSS}
N 100 140 100 220 {lab=VSS}
N 200 30 200 220 {lab=VSS}
N 320 130 320 220 {lab=VSS}
N 440 130 440 220 {lab=VSS}
N 560 130 560 220 {lab=VSS}
N 680 130 680 220 {lab=VSS}
N 800 130 800 220 {lab=VSS}
N -300 220 20 220 {lab=VSS}
N 20 220 100 220 {lab=VSS}
N 100 220 200 220 {lab=VSS}
N 200 220 320 220 {lab=VSS}
N 320 220 440 220 {lab=VSS}
N 440 220 560 220 {lab=VSS}
N 560 220 680 220 {lab=VSS}
N 680 220 800 220 {lab=VSS}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=IN}
C {opin.sym} 900 -60 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 100 0 0 {name=p4 lab=VBN}
C {ipin.sym} 260 100 0 0 {name=p5 lab=B0}
C {ipin.sym} 380 100 0 0 {name=p6 lab=B1}
C {ipin.sym} 500 100 0 0 {name=p7 lab=B2}
C {ipin.sym} 620 100 0 0 {name=p8 lab=B3}
C {ipin.sym} 740 100 0 0 {name=p9 lab=B4}
C {iopin.sym} -300 -280 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 220 0 0 {name=p11 lab=VSS}
C {asap7/pfet.sym} 0 -220 2 1 {name=N1 model=pmos_lvt l=40n nfin=4 nf=1 m=192}
C {lab_pin.sym} 20 -220 2 0 {name=l1 lab=VDD}
T {768 fins at twice minimum length: flicker noise and edge matching} -260 -250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 0 -120 2 1 {name=N2 model=pmos_lvt l=20n nfin=4 nf=1 m=432}
C {lab_pin.sym} 20 -120 2 0 {name=l2 lab=VDD}
T {1728 fins: far below the starve device in resistance even on the slow ring edge, so the stage follows its current at ss} -260 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=4 nf=1 m=432}
C {lab_pin.sym} 20 0 2 0 {name=l3 lab=VSS}
T {1728 fins, as the PMOS switch; also sets the threshold the next node is compared with} -260 30 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 100 0 0 {name=N4 model=nmos_lvt l=40n nfin=4 nf=1 m=192}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
T {768 fins at twice minimum length: flicker noise and edge matching} -260 150 0 0 0.18 0.18 {}
C {capa.sym} 100 -110 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 100 -80 0 0 {name=l15 lab=VSS}
C {capa.sym} 100 110 0 0 {name=C7 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 200 0 0 0 {name=C13 value=\{590f*cspread\} m=1}
T {fixed node capacitance, sets the fastest band} 160 40 0 0 0.18 0.18 {}
C {capa.sym} 320 0 0 0 {name=C1 value=\{68f*1*cspread\} m=1}
C {asap7/nfet.sym} 300 100 0 0 {name=N5 model=nmos_lvt l=20n nfin=4 nf=1 m=4}
C {lab_pin.sym} 320 100 2 0 {name=l5 lab=VSS}
C {capa.sym} 440 0 0 0 {name=C2 value=\{68f*2*cspread\} m=1}
C {asap7/nfet.sym} 420 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 440 100 2 0 {name=l6 lab=VSS}
C {capa.sym} 560 0 0 0 {name=C3 value=\{68f*4*cspread\} m=1}
C {asap7/nfet.sym} 540 100 0 0 {name=N7 model=nmos_lvt l=20n nfin=4 nf=1 m=16}
C {lab_pin.sym} 560 100 2 0 {name=l7 lab=VSS}
C {capa.sym} 680 0 0 0 {name=C4 value=\{68f*8*cspread\} m=1}
C {asap7/nfet.sym} 660 100 0 0 {name=N8 model=nmos_lvt l=20n nfin=4 nf=1 m=32}
C {lab_pin.sym} 680 100 2 0 {name=l8 lab=VSS}
C {capa.sym} 800 0 0 0 {name=C5 value=\{68f*16*cspread\} m=1}
C {asap7/nfet.sym} 780 100 0 0 {name=N9 model=nmos_lvt l=20n nfin=4 nf=1 m=64}
C {lab_pin.sym} 800 100 2 0 {name=l9 lab=VSS}
T {bank: 68 fF units (binary weights 1 to 16), one 16-fin switch per unit keeps the switch RC far below a stage delay} 260 260 0 0 0.18 0.18 {}
C {capa.sym} 350 80 0 0 {name=C8 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 470 80 0 0 {name=C9 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 590 80 0 0 {name=C10 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 710 80 0 0 {name=C11 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 830 80 0 0 {name=C12 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 350 110 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 470 110 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 590 110 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 710 110 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 830 110 0 0 {name=l14 lab=VSS}
