v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 40 0 0 {name=p2 lab=IPUMP}
C {ipin.sym} -300 80 0 0 {name=p3 lab=NB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=DUMMY}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 100 0 0 0 {name=Nn1 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=TN}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
T {NMOS pair covers the upper half of VCTRL} 160 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 0 0 0 {name=Nn2 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=DUMMY}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=DUMMY}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VSS}
T {matches Nn1} 580 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 0 0 0 {name=Np3 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=D1}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VDD}
T {mirror load} 1000 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 0 0 0 {name=Np4 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 1380 -30 0 0 {name=l13 lab=DUMMY}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=D1}
C {lab_pin.sym} 1380 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=VDD}
T {mirror load} 1420 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 140 0 0 {name=Nntail model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 120 110 0 0 {name=l17 lab=TN}
C {lab_pin.sym} 80 140 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 140 0 0 {name=l20 lab=VSS}
T {10 uA tail} 160 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 140 0 0 {name=Np1 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=D2}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=VCTRL}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=TP}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=VDD}
T {PMOS pair covers the lower half of VCTRL} 580 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 140 0 0 {name=Np2 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 960 110 0 0 {name=l25 lab=DUMMY}
C {lab_pin.sym} 920 140 0 0 {name=l26 lab=DUMMY}
C {lab_pin.sym} 960 170 0 0 {name=l27 lab=TP}
C {lab_pin.sym} 960 140 0 0 {name=l28 lab=VDD}
T {matches Np1} 1000 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 140 0 0 {name=Nn3 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 1380 110 0 0 {name=l29 lab=D2}
C {lab_pin.sym} 1340 140 0 0 {name=l30 lab=D2}
C {lab_pin.sym} 1380 170 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1380 140 0 0 {name=l32 lab=VSS}
T {mirror load} 1420 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 280 0 0 {name=Nn4 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 120 250 0 0 {name=l33 lab=DUMMY}
C {lab_pin.sym} 80 280 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 120 310 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 280 0 0 {name=l36 lab=VSS}
T {mirror load} 160 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 280 0 0 {name=Nptail model=pmos_lvt l=300n nfin=8 nf=8 m=1}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=TP}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=IPUMP}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=VDD}
T {10 uA tail} 580 310 0 0 0.2 0.2 {}
C {capa.sym} 100 480 0 0 {name=Cdummy m=1 value="\{1p*cspread\}"}
C {lab_pin.sym} 100 450 0 0 {name=l41 lab=DUMMY}
C {lab_pin.sym} 100 510 0 0 {name=l42 lab=VSS}
T {holds DUMMY while a pulse outruns the follower} 120 520 0 0 0.2 0.2 {}
C {capa.sym} 400 480 0 0 {name=Cwd1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 400 450 0 0 {name=l43 lab=D1}
C {lab_pin.sym} 400 510 0 0 {name=l44 lab=VSS}
C {capa.sym} 700 480 0 0 {name=Cwd2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 700 450 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 700 510 0 0 {name=l46 lab=VSS}
C {capa.sym} 1000 480 0 0 {name=Cwtn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1000 450 0 0 {name=l47 lab=TN}
C {lab_pin.sym} 1000 510 0 0 {name=l48 lab=VSS}
C {capa.sym} 1300 480 0 0 {name=Cwtp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1300 450 0 0 {name=l49 lab=TP}
C {lab_pin.sym} 1300 510 0 0 {name=l50 lab=VSS}
