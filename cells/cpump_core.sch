v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 80 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=DNB}
C {ipin.sym} -300 160 0 0 {name=p5 lab=IPUMP}
C {ipin.sym} -300 200 0 0 {name=p6 lab=NG}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VCTRL}
C {iopin.sym} -300 280 0 0 {name=p8 lab=DUMMY}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
C {asap7/pfet.sym} 100 0 0 0 {name=Nref model=pmos_lvt l=300n nfin=8 nf=32 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=IPUMP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IPUMP}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {long and wide, 3 % sigma per device at 0.15 V headroom} 160 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 0 0 0 {name=Nsrc model=pmos_lvt l=300n nfin=8 nf=32 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=PS}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IPUMP}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDD}
T {1:1 with Nref} 580 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 0 0 0 {name=Nupon model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=VCTRL}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=UPB}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=PS}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VDD}
T {16 fins, small drop where Nsrc has least headroom} 1000 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 0 0 0 {name=Nupoff model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 1380 -30 0 0 {name=l13 lab=DUMMY}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=UP}
C {lab_pin.sym} 1380 30 0 0 {name=l15 lab=PS}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=VDD}
T {matches Nupon} 1420 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 140 0 0 {name=Ndnon model=nmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 120 110 0 0 {name=l17 lab=VCTRL}
C {lab_pin.sym} 80 140 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=NS}
C {lab_pin.sym} 120 140 0 0 {name=l20 lab=VSS}
T {16 fins, small drop where Nsnk has least headroom} 160 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 140 0 0 {name=Ndnoff model=nmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=DUMMY}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=DNB}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=NS}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=VSS}
T {matches Ndnon} 580 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 940 140 0 0 {name=Nsnk model=nmos_lvt l=300n nfin=8 nf=32 m=1}
C {lab_pin.sym} 960 110 0 0 {name=l25 lab=NS}
C {lab_pin.sym} 920 140 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 960 170 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 960 140 0 0 {name=l28 lab=VSS}
T {same size as Nsrc, gate set by the replica} 1000 170 0 0 0.2 0.2 {}
C {capa.sym} 100 340 0 0 {name=Cwps m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 100 310 0 0 {name=l29 lab=PS}
C {lab_pin.sym} 100 370 0 0 {name=l30 lab=VSS}
C {capa.sym} 400 340 0 0 {name=Cwns m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 400 310 0 0 {name=l31 lab=NS}
C {lab_pin.sym} 400 370 0 0 {name=l32 lab=VSS}
