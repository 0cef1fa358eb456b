v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch: resets while CK is low, decides on its rising edge} -300 -500 0 0 0.4 0.4 {}
N -300 -380 20 -380 {lab=VDD}
N 20 -380 120 -380 {lab=VDD}
N 120 -380 280 -380 {lab=VDD}
N 280 -380 380 -380 {lab=VDD}
N 20 -380 20 -330 {lab=VDD}
N 120 -380 120 -330 {lab=VDD}
N 280 -380 280 -330 {lab=VDD}
N 380 -380 380 -330 {lab=VDD}
N 20 -270 20 -230 {lab=OP}
N 20 -230 20 -210 {lab=OP}
N 20 -230 120 -230 {lab=OP}
N 120 -230 460 -230 {lab=OP}
N 120 -270 120 -230 {lab=OP}
N 460 -300 460 -230 {lab=OP}
N 460 -230 460 -180 {lab=OP}
N 420 -300 460 -300 {lab=OP}
N 460 -180 420 -180 {lab=OP}
N 460 -230 650 -230 {lab=OP}
N 380 -270 380 -250 {lab=ON}
N 380 -250 380 -210 {lab=ON}
N -60 -250 280 -250 {lab=ON}
N 280 -250 380 -250 {lab=ON}
N 280 -270 280 -250 {lab=ON}
N -60 -300 -60 -250 {lab=ON}
N -60 -250 -60 -180 {lab=ON}
N -60 -300 -20 -300 {lab=ON}
N -60 -180 -20 -180 {lab=ON}
N -300 -250 -60 -250 {lab=ON}
N 20 -150 20 -120 {lab=DP}
N 20 -120 20 -90 {lab=DP}
N -140 -120 20 -120 {lab=DP}
N 380 -150 380 -120 {lab=DN}
N 380 -120 380 -90 {lab=DN}
N 380 -120 520 -120 {lab=DN}
N -300 -60 -20 -60 {lab=INP}
N 420 -60 650 -60 {lab=INN}
N 20 -30 20 0 {lab=TAIL}
N 20 0 200 0 {lab=TAIL}
N 200 0 380 0 {lab=TAIL}
N 380 0 380 -30 {lab=TAIL}
N 200 0 200 30 {lab=TAIL}
N -300 60 160 60 {lab=CK}
N 200 90 200 150 {lab=VSS}
N -300 150 200 150 {lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=INP}
C {ipin.sym} 650 -60 2 0 {name=p3 lab=INN}
C {opin.sym} 650 -230 0 0 {name=p4 lab=OP}
C {opin.sym} -300 -250 2 0 {name=p5 lab=ON}
C {iopin.sym} -300 -380 2 0 {name=p6 lab=VDD}
C {iopin.sym} -300 150 2 0 {name=p7 lab=VSS}
C {asap7/nfet.sym} 180 60 0 0 {name=NNT model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 200 60 2 0 {name=l1 lab=VSS}
T {4 fins: tail, on while CK is high} 230 70 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -60 0 0 {name=NNIP model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 -60 2 0 {name=l2 lab=VSS}
C {asap7/nfet.sym} 400 -60 0 1 {name=NNIN model=nmos_lvt l=40n nfin=4 nf=1 m=1}
C {lab_pin.sym} 380 -60 0 0 {name=l3 lab=VSS}
T {input pair, 4 fins at 40 nm: offset,
which the chopped search removes} 80 -80 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 -180 0 0 {name=NNLP model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -180 2 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 400 -180 0 1 {name=NNLN model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 380 -180 0 0 {name=l5 lab=VSS}
C {asap7/pfet.sym} 0 -300 2 1 {name=NPLP model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -300 2 0 {name=l6 lab=VDD}
C {asap7/pfet.sym} 400 -300 2 0 {name=NPLN model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 380 -300 0 0 {name=l7 lab=VDD}
T {2-fin cross-coupled pair} 480 -330 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 -300 2 1 {name=NPRP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 80 -300 0 0 {name=l8 lab=CK}
C {lab_pin.sym} 120 -300 2 0 {name=l9 lab=VDD}
C {asap7/pfet.sym} 300 -300 2 0 {name=NPRN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 320 -300 2 0 {name=l10 lab=CK}
C {lab_pin.sym} 280 -300 0 0 {name=l11 lab=VDD}
T {1-fin resets} 140 -360 0 0 0.2 0.2 {}
C {asap7/pfet.sym} -160 -150 2 1 {name=NPDP model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} -180 -150 0 0 {name=l12 lab=CK}
C {lab_pin.sym} -140 -150 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} -140 -180 2 0 {name=l14 lab=VDD}
C {asap7/pfet.sym} 540 -150 2 0 {name=NPDN model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 560 -150 2 0 {name=l15 lab=CK}
C {lab_pin.sym} 520 -150 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 520 -180 0 0 {name=l17 lab=VDD}
C {lab_wire.sym} 20 -120 0 0 {name=l18 lab=DP}
C {lab_wire.sym} 380 -120 0 0 {name=l19 lab=DN}
C {lab_wire.sym} 200 0 0 0 {name=l20 lab=TAIL}
C {capa.sym} -200 260 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -200 230 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -200 290 0 0 {name=l22 lab=VSS}
C {capa.sym} -80 260 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -80 230 0 0 {name=l23 lab=DP}
C {lab_pin.sym} -80 290 0 0 {name=l24 lab=VSS}
C {capa.sym} 40 260 0 0 {name=C3 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 40 230 0 0 {name=l25 lab=DN}
C {lab_pin.sym} 40 290 0 0 {name=l26 lab=VSS}
