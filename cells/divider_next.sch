v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Next state of the first stage} -400 -820 0 0 0.4 0.4 {}
N -400 -700 20 -700 {lab=VDD}
N 20 -700 20 -650 {lab=VDD}
N 20 -590 20 -560 {lab=Y1}
N 20 -560 20 -530 {lab=Y1}
N 20 -560 300 -560 {lab=Y1}
N 20 -470 20 -440 {lab=Y2}
N 20 -440 20 -410 {lab=Y2}
N 20 -440 160 -440 {lab=Y2}
N 160 -440 160 -410 {lab=Y2}
N 160 -440 380 -440 {lab=Y2}
N 20 -350 20 -320 {lab=Y3}
N 160 -350 160 -320 {lab=Y3}
N 20 -320 160 -320 {lab=Y3}
N 20 -320 20 -290 {lab=Y3}
N 160 -320 160 -290 {lab=Y3}
N 160 -320 460 -320 {lab=Y3}
N 20 -230 20 -200 {lab=Y}
N 160 -230 160 -200 {lab=Y}
N 20 -200 160 -200 {lab=Y}
N 20 -200 20 -140 {lab=Y}
N 20 -140 20 -30 {lab=Y}
N 20 -140 160 -140 {lab=Y}
N 160 -140 160 50 {lab=Y}
N 160 -140 300 -140 {lab=Y}
N 300 -140 300 130 {lab=Y}
N 300 -140 440 -140 {lab=Y}
N 440 -140 440 310 {lab=Y}
N 440 -140 700 -140 {lab=Y}
N 300 190 300 210 {lab=XC}
N 300 210 300 230 {lab=XC}
N 300 210 380 210 {lab=XC}
N 440 370 440 390 {lab=XE}
N 440 390 440 410 {lab=XE}
N 440 390 520 390 {lab=XE}
N 20 30 20 560 {lab=VSS}
N 160 110 160 560 {lab=VSS}
N 300 290 300 560 {lab=VSS}
N 440 470 440 560 {lab=VSS}
N -400 560 20 560 {lab=VSS}
N 20 560 160 560 {lab=VSS}
N 160 560 300 560 {lab=VSS}
N 300 560 440 560 {lab=VSS}
N -400 -620 -60 -620 {lab=A}
N -60 -620 -20 -620 {lab=A}
N -60 -620 -60 0 {lab=A}
N -60 0 -20 0 {lab=A}
N -400 -500 -100 -500 {lab=B}
N -100 -500 -20 -500 {lab=B}
N -100 -500 -100 80 {lab=B}
N -100 80 120 80 {lab=B}
N -400 -380 -140 -380 {lab=C}
N -140 -380 -20 -380 {lab=C}
N -140 -380 -140 160 {lab=C}
N -140 160 260 160 {lab=C}
N -400 -425 -180 -425 {lab=D}
N -180 -425 100 -425 {lab=D}
N 100 -425 100 -380 {lab=D}
N 100 -380 120 -380 {lab=D}
N -180 -425 -180 260 {lab=D}
N -180 260 260 260 {lab=D}
N -400 -260 -220 -260 {lab=E}
N -220 -260 -20 -260 {lab=E}
N -220 -260 -220 340 {lab=E}
N -220 340 400 340 {lab=E}
N -400 -305 -260 -305 {lab=F}
N -260 -305 100 -305 {lab=F}
N 100 -305 100 -260 {lab=F}
N 100 -260 120 -260 {lab=F}
N -260 -305 -260 440 {lab=F}
N -260 440 400 440 {lab=F}
C {ipin.sym} -400 -620 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -500 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -380 0 0 {name=p3 lab=C}
C {ipin.sym} -400 -425 0 0 {name=p4 lab=D}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=E}
C {ipin.sym} -400 -305 0 0 {name=p6 lab=F}
C {opin.sym} 700 -140 0 0 {name=p7 lab=Y}
C {iopin.sym} -400 -700 2 0 {name=p8 lab=VDD}
C {iopin.sym} -400 560 2 0 {name=p9 lab=VSS}
C {asap7/pfet.sym} 0 -620 2 1 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -620 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 0 -500 2 1 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -500 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {2 fins: four-high stack} 160 -660 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 0 -380 2 1 {name=NPC model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -380 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 140 -380 2 1 {name=NPD model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 160 -380 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 0 -260 2 1 {name=NPE model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -260 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {asap7/pfet.sym} 140 -260 2 1 {name=NPF model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 160 -260 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {asap7/nfet.sym} 0 0 0 0 {name=NA model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 140 80 0 0 {name=NB model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 80 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 fin each: drives one D input} 60 -100 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 280 160 0 0 {name=NC model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 160 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 280 260 0 0 {name=ND model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 260 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 400 180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 420 340 0 0 {name=NE model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 440 340 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {asap7/nfet.sym} 420 440 0 0 {name=NF model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 440 440 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {2 fins: series pair} 560 350 0 0 0.2 0.2 {}
C {lab_wire.sym} 380 210 0 0 {name=l49 sig_type=std_logic lab=XC}
C {capa.sym} 380 240 0 0 {name=C1 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 380 270 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 520 390 0 0 {name=l51 sig_type=std_logic lab=XE}
C {capa.sym} 520 420 0 0 {name=C2 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 520 450 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -560 0 0 {name=l53 sig_type=std_logic lab=Y1}
C {capa.sym} 300 -530 0 0 {name=C3 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 300 -500 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 380 -440 0 0 {name=l55 sig_type=std_logic lab=Y2}
C {capa.sym} 380 -410 0 0 {name=C4 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 380 -380 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 -320 0 0 {name=l57 sig_type=std_logic lab=Y3}
C {capa.sym} 460 -290 0 0 {name=C5 m=1 value=\{0.15f*wire*cspread\}}
C {lab_pin.sym} 460 -260 2 0 {name=l58 sig_type=std_logic lab=VSS}
