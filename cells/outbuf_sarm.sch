v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, 4 fins} -200 225 0 0 0.2 0.2 {}
T {input pair, 40n
for matching} -330 160 0 0 0.2 0.2 {}
T {cross-coupled latch, 2 fins} -70 -250 0 0 0.2 0.2 {}
T {reset, 1 fin} 420 -230 0 0 0.2 0.2 {}
T {reset, 1 fin} 420 -30 0 0 0.2 0.2 {}
T {reset, 1 fin} -480 -30 0 0 0.2 0.2 {}
T {reset, 1 fin} -480 -230 0 0 0.2 0.2 {}
N -760 -260 -340 -260 {lab=VDD}
N -340 -260 -100 -260 {lab=VDD}
N -100 -260 100 -260 {lab=VDD}
N 100 -260 340 -260 {lab=VDD}
N -340 -260 -340 -210 {lab=VDD}
N -100 -260 -100 -210 {lab=VDD}
N 100 -260 100 -210 {lab=VDD}
N 340 -260 340 -210 {lab=VDD}
N -640 -300 -400 -300 {lab=CK}
N -400 -300 400 -300 {lab=CK}
N -380 -180 -400 -180 {lab=CK}
N -400 -180 -400 -300 {lab=CK}
N 380 -180 400 -180 {lab=CK}
N 400 -180 400 -300 {lab=CK}
N -640 -300 -640 20 {lab=CK}
N -640 20 -640 270 {lab=CK}
N -640 270 -640 420 {lab=CK}
N -760 270 -640 270 {lab=CK}
N -640 270 -40 270 {lab=CK}
N -640 20 -400 20 {lab=CK}
N -400 20 -380 20 {lab=CK}
N -640 420 400 420 {lab=CK}
N 400 420 400 20 {lab=CK}
N 400 20 380 20 {lab=CK}
N -340 -150 -100 -150 {lab=OP}
N -100 -150 -100 -120 {lab=OP}
N -100 -120 -100 -50 {lab=OP}
N -100 -120 60 -120 {lab=OP}
N 60 -180 60 -120 {lab=OP}
N 60 -120 60 -20 {lab=OP}
N 60 -120 760 -120 {lab=OP}
N 100 -150 340 -150 {lab=ON}
N 100 -150 100 -80 {lab=ON}
N 100 -80 100 -50 {lab=ON}
N -60 -80 100 -80 {lab=ON}
N -60 -180 -60 -80 {lab=ON}
N -60 -80 -60 -20 {lab=ON}
N 100 -80 760 -80 {lab=ON}
N -100 10 -100 50 {lab=DP}
N -100 50 -100 110 {lab=DP}
N -340 50 -220 50 {lab=DP}
N -220 50 -100 50 {lab=DP}
N 100 10 100 50 {lab=DN}
N 100 50 100 110 {lab=DN}
N 100 50 220 50 {lab=DN}
N 220 50 340 50 {lab=DN}
N -760 140 -140 140 {lab=INP}
N -760 380 300 380 {lab=INN}
N 300 380 300 140 {lab=INN}
N 300 140 140 140 {lab=INN}
N -100 170 -100 200 {lab=TAIL}
N 100 170 100 200 {lab=TAIL}
N -100 200 0 200 {lab=TAIL}
N 0 200 100 200 {lab=TAIL}
N 100 200 160 200 {lab=TAIL}
N 0 200 0 240 {lab=TAIL}
N 0 300 0 340 {lab=VSS}
N 160 260 160 340 {lab=VSS}
N -760 340 0 340 {lab=VSS}
N 0 340 160 340 {lab=VSS}
C {ipin.sym} -760 270 0 0 {name=p1 lab=CK}
C {ipin.sym} -760 140 0 0 {name=p2 lab=INP}
C {ipin.sym} -760 380 0 0 {name=p3 lab=INN}
C {opin.sym} 760 -120 0 0 {name=p4 lab=OP}
C {opin.sym} 760 -80 0 0 {name=p5 lab=ON}
C {iopin.sym} -760 -260 2 0 {name=p6 lab=VDD}
C {iopin.sym} -760 340 2 0 {name=p7 lab=VSS}
C {asap7/nfet.sym} -20 270 0 0 {name=NNT model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 0 270 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} -120 140 0 0 {name=NNIP model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} -100 140 2 0 {name=l2 lab=VSS}
C {asap7/nfet.sym} 120 140 0 1 {name=NNIN model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} 100 140 0 0 {name=l3 lab=VSS}
C {asap7/nfet.sym} -80 -20 0 1 {name=NNLP model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 80 -20 0 0 {name=NNLN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 100 -20 2 0 {name=l5 lab=VSS}
C {asap7/pfet.sym} -80 -180 2 0 {name=NPLP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -100 -180 0 0 {name=l6 lab=VDD}
C {asap7/pfet.sym} 80 -180 2 1 {name=NPLN model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 100 -180 2 0 {name=l7 lab=VDD}
C {asap7/pfet.sym} -360 -180 2 1 {name=NPRP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -340 -180 2 0 {name=l8 lab=VDD}
C {asap7/pfet.sym} 360 -180 2 0 {name=NPRN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 -180 0 0 {name=l9 lab=VDD}
C {asap7/pfet.sym} -360 20 2 1 {name=NPDP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -340 20 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} -340 -10 0 0 {name=l11 lab=VDD}
C {asap7/pfet.sym} 360 20 2 0 {name=NPDN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 340 20 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 340 -10 2 0 {name=l13 lab=VDD}
C {capa.sym} 160 230 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {capa.sym} -220 80 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -220 110 2 0 {name=l14 lab=VSS}
C {capa.sym} 220 80 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 220 110 2 0 {name=l15 lab=VSS}
C {lab_wire.sym} 50 200 0 0 {name=l16 lab=TAIL}
C {lab_wire.sym} -160 50 0 0 {name=l17 lab=DP}
C {lab_wire.sym} 160 50 0 0 {name=l18 lab=DN}
