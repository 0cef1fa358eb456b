v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim decode, one bit: CP = T and S to the second corrector stage, CN = T and SB to the first} -400 -420 0 0 0.4 0.4 {}
T {static, 1-fin devices: the decode changes only with a TRIM write} -400 -370 0 0 0.2 0.2 {}
N -400 -240 20 -240 {lab=VDD}
N 20 -240 160 -240 {lab=VDD}
N 20 -240 20 -150 {lab=VDD}
N 160 -240 160 -150 {lab=VDD}
N -400 -40 -200 -40 {lab=T}
N -200 -40 -60 -40 {lab=T}
N -60 -120 -60 -40 {lab=T}
N -60 -40 -60 0 {lab=T}
N -60 -120 -20 -120 {lab=T}
N -60 0 -20 0 {lab=T}
N -400 100 -100 100 {lab=S}
N -100 100 -20 100 {lab=S}
N -100 -200 -100 100 {lab=S}
N -100 -200 100 -200 {lab=S}
N 100 -200 100 -120 {lab=S}
N 100 -120 120 -120 {lab=S}
N 20 -90 20 -60 {lab=PB}
N 160 -90 160 -60 {lab=PB}
N 20 -60 160 -60 {lab=PB}
N 160 -60 300 -60 {lab=PB}
N 20 -60 20 -30 {lab=PB}
N 20 30 20 50 {lab=M1}
N 20 50 20 70 {lab=M1}
N 20 50 60 50 {lab=M1}
N 60 50 100 50 {lab=M1}
N 20 130 20 180 {lab=VSS}
N 100 110 100 180 {lab=VSS}
N -400 180 20 180 {lab=VSS}
N 20 180 100 180 {lab=VSS}
N 300 -60 360 -60 {lab=PB}
N 300 -60 300 -300 {lab=PB}
N 300 -300 600 -300 {lab=PB}
N 360 -120 360 -60 {lab=PB}
N 360 -60 360 0 {lab=PB}
N 360 -120 400 -120 {lab=PB}
N 360 0 400 0 {lab=PB}
N 440 -90 440 -60 {lab=CP}
N 440 -60 440 -30 {lab=CP}
N 440 -60 600 -60 {lab=CP}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=T}
C {ipin.sym} -400 100 0 0 {name=p2 lab=S}
C {ipin.sym} -400 700 0 0 {name=p3 lab=SB}
C {opin.sym} 600 300 0 0 {name=p4 lab=NB}
C {opin.sym} 600 -60 0 0 {name=p5 lab=CP}
C {opin.sym} 600 -300 0 0 {name=p6 lab=PB}
C {opin.sym} 600 540 0 0 {name=p7 lab=CN}
C {iopin.sym} -400 -240 2 0 {name=p8 lab=VDD}
C {iopin.sym} -400 180 2 0 {name=p9 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNA1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 100 2 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=NPA1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=VDD}
C {asap7/pfet.sym} 140 -120 2 1 {name=NPB1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 -120 2 0 {name=l4 lab=VDD}
C {lab_wire.sym} 60 50 0 0 {name=l5 lab=M1}
C {capa.sym} 100 80 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {asap7/pfet.sym} 420 -120 2 1 {name=NPI1 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 440 -120 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 440 -150 2 0 {name=l7 lab=VDD}
C {asap7/nfet.sym} 420 0 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 440 0 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 440 30 2 0 {name=l9 lab=VSS}
T {drives the gates of up to 16
switch pairs in the second stage} 470 -40 0 0 0.2 0.2 {}
N -200 -40 -200 560 {lab=T}
N -200 560 -60 560 {lab=T}
N -400 360 20 360 {lab=VDD}
N 20 360 160 360 {lab=VDD}
N 20 360 20 450 {lab=VDD}
N 160 360 160 450 {lab=VDD}
N -60 480 -60 560 {lab=T}
N -60 560 -60 600 {lab=T}
N -60 480 -20 480 {lab=T}
N -60 600 -20 600 {lab=T}
N -400 700 -100 700 {lab=SB}
N -100 700 -20 700 {lab=SB}
N -100 400 -100 700 {lab=SB}
N -100 400 100 400 {lab=SB}
N 100 400 100 480 {lab=SB}
N 100 480 120 480 {lab=SB}
N 20 510 20 540 {lab=NB}
N 160 510 160 540 {lab=NB}
N 20 540 160 540 {lab=NB}
N 160 540 300 540 {lab=NB}
N 20 540 20 570 {lab=NB}
N 20 630 20 650 {lab=M2}
N 20 650 20 670 {lab=M2}
N 20 650 60 650 {lab=M2}
N 60 650 100 650 {lab=M2}
N 20 730 20 780 {lab=VSS}
N 100 710 100 780 {lab=VSS}
N -400 780 20 780 {lab=VSS}
N 20 780 100 780 {lab=VSS}
N 300 540 360 540 {lab=NB}
N 300 540 300 300 {lab=NB}
N 300 300 600 300 {lab=NB}
N 360 480 360 540 {lab=NB}
N 360 540 360 600 {lab=NB}
N 360 480 400 480 {lab=NB}
N 360 600 400 600 {lab=NB}
N 440 510 440 540 {lab=CN}
N 440 540 440 570 {lab=CN}
N 440 540 600 540 {lab=CN}
C {lab_pin.sym} -400 360 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} -400 780 0 0 {name=l11 lab=VSS}
C {asap7/nfet.sym} 0 600 0 0 {name=NNA2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 600 2 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 0 700 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 700 2 0 {name=l13 lab=VSS}
C {asap7/pfet.sym} 0 480 2 1 {name=NPA2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 480 2 0 {name=l14 lab=VDD}
C {asap7/pfet.sym} 140 480 2 1 {name=NPB2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 480 2 0 {name=l15 lab=VDD}
C {lab_wire.sym} 60 650 0 0 {name=l16 lab=M2}
C {capa.sym} 100 680 0 0 {name=C2 m=1 value="\{0.15f*wire*cspread\}"}
C {asap7/pfet.sym} 420 480 2 1 {name=NPI2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 440 480 2 0 {name=l17 lab=VDD}
C {lab_pin.sym} 440 450 2 0 {name=l18 lab=VDD}
C {asap7/nfet.sym} 420 600 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 440 600 2 0 {name=l19 lab=VSS}
C {lab_pin.sym} 440 630 2 0 {name=l20 lab=VSS}
T {drives the first stage} 470 560 0 0 0.2 0.2 {}
