v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTR thermometer decoder: CTR6 and CTR7 to the first and third of three 64-LSB units (the second is CTR7 itself)} -300 -460 0 0 0.35 0.35 {}
T {TH1 = CTR6 or CTR7, TH3 = CTR6 and CTR7. Static lines behind a 6.6 us filter, so minimum devices.} -300 -420 0 0 0.2 0.2 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 300 -300 {lab=VDD}
N 20 -300 20 -230 {lab=VDD}
N 300 -300 300 -130 {lab=VDD}
N -300 300 20 300 {lab=VSS}
N 20 300 140 300 {lab=VSS}
N 140 300 300 300 {lab=VSS}
N 20 130 20 300 {lab=VSS}
N 140 130 140 300 {lab=VSS}
N 300 130 300 300 {lab=VSS}
N -300 -200 -20 -200 {lab=CTR6}
N -300 -100 -20 -100 {lab=CTR7}
N 20 -170 20 -150 {lab=X1}
N 20 -150 20 -130 {lab=X1}
N 20 -150 60 -150 {lab=X1}
N 20 -70 20 0 {lab=NR}
N 20 0 20 70 {lab=NR}
N 20 0 140 0 {lab=NR}
N 140 0 140 70 {lab=NR}
N 140 0 180 0 {lab=NR}
N 180 0 240 0 {lab=NR}
N 180 0 180 30 {lab=NR}
N 240 -100 240 0 {lab=NR}
N 240 0 240 100 {lab=NR}
N 240 -100 260 -100 {lab=NR}
N 240 100 260 100 {lab=NR}
N 300 -70 300 0 {lab=TH1}
N 300 0 300 70 {lab=TH1}
N 300 0 460 0 {lab=TH1}
N 460 0 700 0 {lab=TH1}
N 460 0 460 30 {lab=TH1}
N 20 500 140 500 {lab=VDD}
N 140 500 300 500 {lab=VDD}
N 20 500 20 570 {lab=VDD}
N 140 500 140 570 {lab=VDD}
N 300 500 300 670 {lab=VDD}
N 20 1100 300 1100 {lab=VSS}
N 20 1030 20 1100 {lab=VSS}
N 300 930 300 1100 {lab=VSS}
N 20 630 20 800 {lab=ND}
N 140 630 140 800 {lab=ND}
N 20 800 140 800 {lab=ND}
N 20 800 20 870 {lab=ND}
N 140 800 180 800 {lab=ND}
N 180 800 240 800 {lab=ND}
N 180 800 180 830 {lab=ND}
N 240 700 240 800 {lab=ND}
N 240 800 240 900 {lab=ND}
N 240 700 260 700 {lab=ND}
N 240 900 260 900 {lab=ND}
N 20 930 20 950 {lab=Y1}
N 20 950 20 970 {lab=Y1}
N 20 950 60 950 {lab=Y1}
N 300 730 300 800 {lab=TH3}
N 300 800 300 870 {lab=TH3}
N 300 800 460 800 {lab=TH3}
N 460 800 700 800 {lab=TH3}
N 460 800 460 830 {lab=TH3}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=CTR6}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=CTR7}
C {opin.sym} 700 0 0 0 {name=p3 lab=TH1}
C {opin.sym} 700 800 0 0 {name=p4 lab=TH3}
C {iopin.sym} -300 -300 2 0 {name=p5 lab=VDD}
C {iopin.sym} -300 300 2 0 {name=p6 lab=VSS}
T {NOR2} -100 -260 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 0 -200 2 1 {name=N1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -200 2 0 {name=l1 lab=VDD}
C {asap7/pfet.sym} 0 -100 2 1 {name=N2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -100 2 0 {name=l2 lab=VDD}
C {asap7/nfet.sym} 0 100 0 0 {name=N3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 100 0 0 {name=l3 lab=CTR6}
C {lab_pin.sym} 20 100 2 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 120 100 0 0 {name=N4 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 100 100 0 0 {name=l5 lab=CTR7}
C {lab_pin.sym} 140 100 2 0 {name=l6 lab=VSS}
C {capa.sym} 180 60 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 180 90 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 280 -100 2 1 {name=N5 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 -100 2 0 {name=l9 lab=VDD}
C {asap7/nfet.sym} 280 100 0 0 {name=N6 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 100 2 0 {name=l10 lab=VSS}
C {capa.sym} 460 60 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 460 90 0 0 {name=l12 lab=VSS}
T {NAND2} -100 540 0 0 0.25 0.25 {}
C {lab_pin.sym} 20 500 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 20 1100 0 0 {name=l14 lab=VSS}
C {asap7/pfet.sym} 0 600 2 1 {name=N7 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 600 0 0 {name=l15 lab=CTR6}
C {lab_pin.sym} 20 600 2 0 {name=l16 lab=VDD}
C {asap7/pfet.sym} 120 600 2 1 {name=N8 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 100 600 0 0 {name=l17 lab=CTR7}
C {lab_pin.sym} 140 600 2 0 {name=l18 lab=VDD}
C {asap7/nfet.sym} 0 900 0 0 {name=N9 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 900 0 0 {name=l19 lab=CTR6}
C {lab_pin.sym} 20 900 2 0 {name=l20 lab=VSS}
C {asap7/nfet.sym} 0 1000 0 0 {name=N10 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 1000 0 0 {name=l21 lab=CTR7}
C {lab_pin.sym} 20 1000 2 0 {name=l22 lab=VSS}
C {capa.sym} 180 860 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 180 890 0 0 {name=l24 lab=VSS}
C {asap7/pfet.sym} 280 700 2 1 {name=N11 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 700 2 0 {name=l25 lab=VDD}
C {asap7/nfet.sym} 280 900 0 0 {name=N12 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 900 2 0 {name=l26 lab=VSS}
C {capa.sym} 460 860 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 460 890 0 0 {name=l28 lab=VSS}
C {capa.sym} 60 -120 0 0 {name=C5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 60 -90 0 0 {name=l29 lab=VSS}
T {wire load of the stack node} 80 -170 0 0 0.15 0.15 {}
C {capa.sym} 60 980 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 60 1010 0 0 {name=l30 lab=VSS}
