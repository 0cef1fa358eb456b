v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
T {CTR DAC leg of `weight` LSB, switched at logic speed: a static leg on VBS into the summing diode, and a PMOS and an NMOS fine leg steered between VBM and DUMP} -300 -460 0 0 0.35 0.35 {}
T {Every device is `weight` in parallel (m=weight), set on each instance in the ring's bias. The fine legs always conduct, so a code change moves their drains only by the few mV between VBM and DUMP.} -300 -420 0 0 0.2 0.2 {}
N 20 -90 20 -140 {lab=SUM}
N 20 -30 20 0 {lab=NS}
N 20 0 20 30 {lab=NS}
N 20 0 80 0 {lab=NS}
N -20 -60 -80 -60 {lab=B}
N -20 60 -80 60 {lab=VBS}
N 20 90 20 140 {lab=VSS}
N 320 -30 320 0 {lab=BB}
N 320 0 320 30 {lab=BB}
N 320 0 380 0 {lab=BB}
N 280 -60 240 -60 {lab=BS}
N 240 -60 240 0 {lab=BS}
N 240 0 240 60 {lab=BS}
N 240 60 280 60 {lab=BS}
N 240 0 200 0 {lab=BS}
N 320 -90 320 -140 {lab=VDD}
N 320 90 320 140 {lab=VSS}
N 620 -130 620 -170 {lab=VDD}
N 580 -100 540 -100 {lab=VFP}
N 620 -70 620 -40 {lab=NP}
N 560 -40 620 -40 {lab=NP}
N 620 -40 700 -40 {lab=NP}
N 700 -40 760 -40 {lab=NP}
N 560 -40 560 -10 {lab=NP}
N 700 -40 700 -10 {lab=NP}
N 560 50 560 100 {lab=VBM}
N 700 50 700 100 {lab=DUMP}
N 520 20 500 20 {lab=BB}
N 660 20 640 20 {lab=B}
N 960 -30 960 -80 {lab=VBM}
N 1100 -30 1100 -80 {lab=DUMP}
N 920 0 900 0 {lab=B}
N 1060 0 1040 0 {lab=BB}
N 960 30 960 60 {lab=NN}
N 960 60 1020 60 {lab=NN}
N 1020 60 1100 60 {lab=NN}
N 1100 60 1160 60 {lab=NN}
N 1100 30 1100 60 {lab=NN}
N 1020 60 1020 90 {lab=NN}
N 980 120 940 120 {lab=VFN}
N 1020 150 1020 190 {lab=VSS}
N 240 240 270 240 {lab=B}
N 330 240 380 240 {lab=BS}
N 380 240 440 240 {lab=BS}
N 240 340 270 340 {lab=BB}
N 330 340 380 340 {lab=BBS}
N 380 340 440 340 {lab=BBS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=VBS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=VFP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=VFN}
C {opin.sym} 1400 -200 0 0 {name=p5 lab=SUM}
C {opin.sym} 1400 -160 0 0 {name=p6 lab=VBM}
C {opin.sym} 1400 -120 0 0 {name=p7 lab=DUMP}
C {iopin.sym} -300 -300 2 0 {name=p8 lab=VDD}
C {iopin.sym} -300 300 2 0 {name=p9 lab=VSS}
T {static leg} -60 -260 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 0 -60 0 0 {name=N1 model=nmos_lvt l=40n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 20 -140 0 0 {name=l1 lab=SUM}
C {lab_pin.sym} -80 -60 0 0 {name=l2 lab=BS}
C {lab_pin.sym} 20 -60 2 0 {name=l3 lab=VSS}
T {plain switch, 1 fin an LSB, on the slow BS: its kick at a code change lands ahead of the filter, and a slow edge spares VBS and IRING} -280 -120 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt l=1u nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} -80 60 0 0 {name=l4 lab=VBS}
C {lab_pin.sym} 20 60 2 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l6 lab=VSS}
T {1 fin at 1u an LSB, the density of VBS: its noise is filtered, so a quarter of the former legs' 4 fins is enough} -280 170 0 0 0.18 0.18 {}
C {capa.sym} 80 30 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 80 60 0 0 {name=l7 lab=VSS}
T {complement} 260 -260 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 300 -60 2 1 {name=N3 model=pmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 320 -60 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 320 -140 0 0 {name=l9 lab=VDD}
C {asap7/nfet.sym} 300 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 320 60 2 0 {name=l10 lab=VSS}
C {lab_pin.sym} 320 140 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 200 0 0 0 {name=l12 lab=BS}
C {lab_pin.sym} 380 0 2 0 {name=l13 lab=BB}
T {1 fin an LSB, on BS, so that the CTR line drives R1 alone} 200 170 0 0 0.18 0.18 {}
C {capa.sym} 380 30 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=VSS}
T {PMOS fine leg} 520 -260 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 600 -100 2 1 {name=N5 model=pmos_lvt l=320n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 620 -100 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 540 -100 0 0 {name=l17 lab=VFP}
T {1 fin at 320n an LSB, the density of the diode VFP: 8 times the area of the former 40n copy, so less flicker noise and offset at the same gm/I} 460 -230 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 540 20 2 1 {name=N6 model=pmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 560 20 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 500 20 0 0 {name=l19 lab=BBS}
C {lab_pin.sym} 560 100 0 0 {name=l20 lab=VBM}
C {asap7/pfet.sym} 680 20 2 1 {name=N7 model=pmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 700 20 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 640 20 0 0 {name=l22 lab=BS}
C {lab_pin.sym} 700 100 0 0 {name=l23 lab=DUMP}
T {steering pair, 1 fin an LSB: a few mV of drop; driven from BS and BBS, so the charge its gates couple into VBM arrives over a nanosecond} 460 140 0 0 0.18 0.18 {}
C {capa.sym} 760 -10 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 760 20 0 0 {name=l24 lab=VSS}
T {NMOS fine leg} 920 -260 0 0 0.25 0.25 {}
C {asap7/nfet.sym} 940 0 0 0 {name=N8 model=nmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 960 0 2 0 {name=l25 lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=l26 lab=BS}
C {lab_pin.sym} 960 -80 0 0 {name=l27 lab=VBM}
C {asap7/nfet.sym} 1080 0 0 0 {name=N9 model=nmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 1100 0 2 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1040 0 0 0 {name=l29 lab=BBS}
C {lab_pin.sym} 1100 -80 0 0 {name=l30 lab=DUMP}
T {steering pair, as on the PMOS leg; its gates move opposite to the PMOS pair's, so their charge cancels too} 880 -200 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1000 120 0 0 {name=N10 model=nmos_lvt l=320n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 1020 120 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=l32 lab=VFN}
C {lab_pin.sym} 1020 190 0 0 {name=l33 lab=VSS}
T {1 fin at 320n an LSB, the density of the diode VFN, for the same reason as the PMOS leg} 880 220 0 0 0.18 0.18 {}
C {capa.sym} 1160 90 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1160 120 0 0 {name=l34 lab=VSS}
T {gate edges of the steering pairs} 200 200 0 0 0.25 0.25 {}
C {res.sym} 300 240 1 0 {name=R1 value=\{250k*rspread\} m=\{weight\}}
C {lab_pin.sym} 240 240 0 0 {name=l35 lab=B}
C {capa.sym} 380 270 0 0 {name=C5 value=\{4f*cspread\} m=\{weight\}}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 380 240 1 0 {name=l37 lab=BS}
C {capa.sym} 440 270 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=VSS}
C {res.sym} 300 340 1 0 {name=R2 value=\{250k*rspread\} m=\{weight\}}
C {lab_pin.sym} 240 340 0 0 {name=l39 lab=BB}
C {capa.sym} 380 370 0 0 {name=C7 value=\{4f*cspread\} m=\{weight\}}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 380 340 1 0 {name=l41 lab=BBS}
C {capa.sym} 440 370 0 0 {name=C8 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 440 400 0 0 {name=l42 lab=VSS}
T {250 kohm and 4 fF an LSB (about 1 ns): with the code's own edges the pairs kicked VBP by up to 0.8 % for 0.2 ns at a carry (bias bench, tt); at 4 ns both switches of a pair stay off longer at the crossing and the drains swing (0.09 % at ss). Both gates of a pair cross together, so the P and N halves hand over at once.} 200 430 0 0 0.18 0.18 {}
