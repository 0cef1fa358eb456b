v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chopper: CHOP = 0 passes T to INP and C to INN, CHOP = 1 swaps them} -300 -340 0 0 0.4 0.4 {}
T {2-fin transmission gates: the filters carry no DC current, so size sets only leakage and charge injection} -300 -290 0 0 0.2 0.2 {}
N -300 60 20 60 {lab=T}
N 20 60 120 60 {lab=T}
N 120 60 320 60 {lab=T}
N 320 60 420 60 {lab=T}
N 20 30 20 60 {lab=T}
N 120 30 120 60 {lab=T}
N 320 30 320 60 {lab=T}
N 420 30 420 60 {lab=T}
N -300 360 20 360 {lab=C}
N 20 360 120 360 {lab=C}
N 120 360 320 360 {lab=C}
N 320 360 420 360 {lab=C}
N 20 330 20 360 {lab=C}
N 120 330 120 360 {lab=C}
N 320 330 320 360 {lab=C}
N 420 330 420 360 {lab=C}
N 20 -30 20 -60 {lab=INP}
N 20 -60 120 -60 {lab=INP}
N 120 -30 120 -60 {lab=INP}
N 120 -60 200 -60 {lab=INP}
N 200 -60 200 240 {lab=INP}
N 20 270 20 240 {lab=INP}
N 20 240 120 240 {lab=INP}
N 120 270 120 240 {lab=INP}
N 120 240 200 240 {lab=INP}
N 200 -60 200 -150 {lab=INP}
N 200 -150 650 -150 {lab=INP}
N 320 -30 320 -60 {lab=INN}
N 320 -60 420 -60 {lab=INN}
N 420 -30 420 -60 {lab=INN}
N 420 -60 500 -60 {lab=INN}
N 500 -60 500 100 {lab=INN}
N 500 100 500 240 {lab=INN}
N 500 100 650 100 {lab=INN}
N 320 270 320 240 {lab=INN}
N 320 240 420 240 {lab=INN}
N 420 270 420 240 {lab=INN}
N 420 240 500 240 {lab=INN}
C {ipin.sym} -300 60 0 0 {name=p1 lab=T}
C {ipin.sym} -300 360 0 0 {name=p2 lab=C}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=CHOP}
C {ipin.sym} -300 -150 0 0 {name=p4 lab=CHOPB}
C {opin.sym} 650 -150 0 0 {name=p5 lab=INP}
C {opin.sym} 650 100 0 0 {name=p6 lab=INN}
C {iopin.sym} -300 480 2 0 {name=p7 lab=VDD}
C {iopin.sym} -300 530 2 0 {name=p8 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CHOPB}
C {lab_pin.sym} 20 0 2 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} 100 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=CHOP}
C {lab_pin.sym} 120 0 2 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 300 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=CHOP}
C {lab_pin.sym} 320 0 2 0 {name=l6 lab=VSS}
C {asap7/pfet.sym} 400 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=CHOPB}
C {lab_pin.sym} 420 0 2 0 {name=l8 lab=VDD}
C {asap7/nfet.sym} 0 300 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=CHOP}
C {lab_pin.sym} 20 300 2 0 {name=l10 lab=VSS}
C {asap7/pfet.sym} 100 300 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 80 300 0 0 {name=l11 lab=CHOPB}
C {lab_pin.sym} 120 300 2 0 {name=l12 lab=VDD}
C {asap7/nfet.sym} 300 300 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 280 300 0 0 {name=l13 lab=CHOPB}
C {lab_pin.sym} 320 300 2 0 {name=l14 lab=VSS}
C {asap7/pfet.sym} 400 300 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l15 lab=CHOP}
C {lab_pin.sym} 420 300 2 0 {name=l16 lab=VDD}
