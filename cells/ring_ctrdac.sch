v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTR DAC output: the static legs' summed current through one 6.6 us low-pass into the master VBM, and VBM copied 1:1 into the VBP and VBQ diodes} -300 -660 0 0 0.35 0.35 {}
T {The fine legs add to VBM at once, so the VCTRL path has no slow pole. R1 is bypassed while PRESET is on. RU1 and RU2 add a part that CTR does not scale.} -300 -620 0 0 0.2 0.2 {}
N -300 -400 20 -400 {lab=VDD}
N 20 -400 520 -400 {lab=VDD}
N 520 -400 700 -400 {lab=VDD}
N 700 -400 900 -400 {lab=VDD}
N 900 -400 1200 -400 {lab=VDD}
N 1200 -400 1400 -400 {lab=VDD}
N 20 -330 20 -400 {lab=VDD}
N 520 -330 520 -400 {lab=VDD}
N 700 -330 700 -400 {lab=VDD}
N 900 -330 900 -400 {lab=VDD}
N 1200 -330 1200 -400 {lab=VDD}
N 1400 -330 1400 -400 {lab=VDD}
N -300 400 520 400 {lab=VSS}
N 520 400 700 400 {lab=VSS}
N 700 400 900 400 {lab=VSS}
N 900 400 1200 400 {lab=VSS}
N 1200 400 1400 400 {lab=VSS}
N 520 230 520 400 {lab=VSS}
N 700 230 700 400 {lab=VSS}
N 900 230 900 400 {lab=VSS}
N 1200 230 1200 400 {lab=VSS}
N 1400 230 1400 400 {lab=VSS}
N 20 -270 20 -250 {lab=SD}
N 20 -260 80 -260 {lab=SD}
N 20 -190 20 -150 {lab=SUM}
N 20 -150 20 -100 {lab=SUM}
N -20 -300 -60 -300 {lab=SUM}
N -60 -300 -60 -150 {lab=SUM}
N -60 -150 20 -150 {lab=SUM}
N -300 -100 20 -100 {lab=SUM}
N 20 -100 100 -100 {lab=SUM}
N 100 -100 130 -100 {lab=SUM}
N 190 -100 220 -100 {lab=VF}
N 220 -100 300 -100 {lab=VF}
N 130 -180 100 -180 {lab=SUM}
N 100 -180 100 -100 {lab=SUM}
N 190 -180 220 -180 {lab=VF}
N 220 -180 220 -100 {lab=VF}
N 160 -220 160 -250 {lab=PRESET}
N 160 -180 160 -150 {lab=VSS}
N 130 -20 100 -20 {lab=SUM}
N 100 -20 100 -100 {lab=SUM}
N 190 -20 220 -20 {lab=VF}
N 220 -20 220 -100 {lab=VF}
N 160 20 160 50 {lab=PRESETB}
N 160 -20 160 -50 {lab=VDD}
N 300 -150 300 -100 {lab=VF}
N 300 -100 360 -100 {lab=VF}
N 360 -100 440 -100 {lab=VF}
N 440 -100 440 -300 {lab=VF}
N 440 -300 480 -300 {lab=VF}
N 520 -270 520 100 {lab=VBM}
N -300 100 520 100 {lab=VBM}
N 520 100 520 170 {lab=VBM}
N 520 100 640 100 {lab=VBM}
N 640 100 840 100 {lab=VBM}
N 480 200 460 200 {lab=VBM}
N 460 200 460 140 {lab=VBM}
N 460 140 520 140 {lab=VBM}
N 660 200 640 200 {lab=VBM}
N 640 200 640 100 {lab=VBM}
N 860 200 840 200 {lab=VBM}
N 840 200 840 100 {lab=VBM}
N 700 -270 700 -200 {lab=VBP}
N 700 -200 700 -60 {lab=VBP}
N 700 -60 700 170 {lab=VBP}
N 660 -300 640 -300 {lab=VBP}
N 640 -300 640 -200 {lab=VBP}
N 640 -200 700 -200 {lab=VBP}
N 700 -60 760 -60 {lab=VBP}
N 760 -60 1700 -60 {lab=VBP}
N 760 -60 760 -50 {lab=VBP}
N 900 -270 900 -200 {lab=VBQ}
N 900 -200 900 -160 {lab=VBQ}
N 900 -160 900 170 {lab=VBQ}
N 860 -300 840 -300 {lab=VBQ}
N 840 -300 840 -200 {lab=VBQ}
N 840 -200 900 -200 {lab=VBQ}
N 900 -160 980 -160 {lab=VBQ}
N 980 -160 1040 -160 {lab=VBQ}
N 900 -200 1100 -200 {lab=VBQ}
N 1100 -200 1100 -300 {lab=VBQ}
N 1100 -300 1160 -300 {lab=VBQ}
N 1200 -270 1200 40 {lab=VBN}
N 1200 40 1200 140 {lab=VBN}
N 1200 140 1200 170 {lab=VBN}
N 1160 200 1140 200 {lab=VBN}
N 1140 200 1140 140 {lab=VBN}
N 1140 140 1200 140 {lab=VBN}
N 1200 40 1700 40 {lab=VBN}
N 1360 -300 1340 -300 {lab=SUM}
N 1400 -270 1400 0 {lab=DUMP}
N 1400 0 1400 140 {lab=DUMP}
N 1400 140 1400 170 {lab=DUMP}
N 1360 200 1340 200 {lab=DUMP}
N 1340 200 1340 140 {lab=DUMP}
N 1340 140 1400 140 {lab=DUMP}
N 1400 0 1460 0 {lab=DUMP}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=SUM}
C {iopin.sym} -300 100 2 0 {name=p2 lab=VBM}
C {iopin.sym} 1700 120 0 0 {name=p3 lab=DUMP}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -300 50 0 0 {name=p5 lab=PRESETB}
C {opin.sym} 1700 -60 0 0 {name=p6 lab=VBP}
C {opin.sym} 1700 40 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 -400 2 0 {name=p8 lab=VDD}
C {iopin.sym} -300 400 2 0 {name=p9 lab=VSS}
C {asap7/pfet.sym} 0 -300 2 1 {name=N1 model=pmos_lvt l=80n nfin=4 nf=1 m=24}
C {lab_pin.sym} 20 -300 2 0 {name=l1 lab=VDD}
T {summing diode of the static legs, 96 fins at 80n: a quarter of N4, same length, so 4 x its current reaches VBM} -280 -520 0 0 0.18 0.18 {}
C {res.sym} 20 -220 0 0 {name=R2 value=\{750*rspread\} m=1}
T {R2 drops the diode's VSD to that of N4 (VDD - VBM) over the whole code range, so the copy ratio holds} -280 -480 0 0 0.18 0.18 {}
C {capa.sym} 80 -230 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=VSS}
C {res.sym} 160 -100 1 0 {name=R1 value=\{330k*rspread\} m=1}
T {R1 C1: 6.6 us, 5.05 us at the low passive corner. A small R1 and a large C1 keep the drop of N4's gate leakage small.} 130 -320 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 160 -200 1 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 160 -250 0 0 {name=l3 lab=PRESET}
C {lab_pin.sym} 160 -150 0 0 {name=l4 lab=VSS}
C {asap7/pfet.sym} 160 0 3 0 {name=N3 model=pmos_lvt l=20n nfin=4 nf=1 m=8}
C {lab_pin.sym} 160 50 0 0 {name=l5 lab=PRESETB}
C {lab_pin.sym} 160 -50 0 0 {name=l6 lab=VDD}
T {bypass while PRESET is on: 32 fins each, so C1 follows the code within 0.3 us even at ss (8 fins left 0.65 % at ss)} -100 60 0 0 0.18 0.18 {}
C {capa.sym} 300 -180 0 0 {name=C1 value=\{20p*cspread\} m=1}
C {lab_pin.sym} 300 -210 0 0 {name=l7 lab=VDD}
T {to VDD, as N4's source} 320 -200 0 0 0.18 0.18 {}
C {capa.sym} 360 -70 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 360 -40 0 0 {name=l8 lab=VSS}
C {asap7/pfet.sym} 500 -300 2 1 {name=N4 model=pmos_lvt l=80n nfin=4 nf=1 m=96}
C {lab_pin.sym} 520 -300 2 0 {name=l9 lab=VDD}
T {static copy, 384 fins at 80n: longer would leak more across R1 (the current moves by 0.15 % when PRESET falls at ss)} 360 -480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 500 200 0 0 {name=N6 model=nmos_lvt l=1u nfin=4 nf=1 m=448}
C {lab_pin.sym} 520 200 2 0 {name=l10 lab=VSS}
T {master VBM, 1792 fins at 1u: the former 448 LSB of legs, so the lines keep their currents; long for low gm/I} 300 260 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 680 200 0 0 {name=N8 model=nmos_lvt l=1u nfin=4 nf=1 m=448}
C {lab_pin.sym} 700 200 2 0 {name=l11 lab=VSS}
T {1:1 copies of VBM} 640 300 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 880 200 0 0 {name=N10 model=nmos_lvt l=1u nfin=4 nf=1 m=448}
C {lab_pin.sym} 900 200 2 0 {name=l12 lab=VSS}
C {asap7/pfet.sym} 680 -300 2 1 {name=N9 model=pmos_lvt l=40n nfin=4 nf=1 m=32}
C {lab_pin.sym} 700 -300 2 0 {name=l13 lab=VDD}
T {128 fins: 1:6 reference of the starve PMOS} 560 -370 0 0 0.18 0.18 {}
C {res.sym} 760 -20 0 0 {name=RU1 value=\{2k*rspread\} m=1}
C {lab_pin.sym} 760 10 0 0 {name=l14 lab=VSS}
T {unscaled part: holds Kvco/f where the ring follows a larger current less closely (ss)} 780 -30 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 880 -300 2 1 {name=N11 model=pmos_lvt l=500n nfin=4 nf=1 m=384}
C {lab_pin.sym} 900 -300 2 0 {name=l15 lab=VDD}
T {VBQ diode, 1536 fins at 500n like N12} 860 -370 0 0 0.18 0.18 {}
C {res.sym} 980 -130 0 0 {name=RU2 value=\{2k*rspread\} m=1}
C {lab_pin.sym} 980 -100 0 0 {name=l16 lab=VSS}
C {capa.sym} 1040 -130 0 0 {name=C5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1040 -100 0 0 {name=l17 lab=VSS}
C {asap7/pfet.sym} 1180 -300 2 1 {name=N12 model=pmos_lvt l=500n nfin=4 nf=1 m=384}
C {lab_pin.sym} 1200 -300 2 0 {name=l18 lab=VDD}
T {copies VBQ 1:1, l = 500n because its VSD is only VDD - VBN at ss} 1120 -520 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1180 200 0 0 {name=N13 model=nmos_lvt l=40n nfin=4 nf=1 m=32}
C {lab_pin.sym} 1200 200 2 0 {name=l19 lab=VSS}
T {128 fins: 1:6 reference of the starve NMOS} 1100 260 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 1380 -300 2 1 {name=N5 model=pmos_lvt l=80n nfin=4 nf=1 m=12}
C {lab_pin.sym} 1400 -300 2 0 {name=l20 lab=VDD}
C {lab_pin.sym} 1340 -300 0 0 {name=l21 lab=SUM}
T {DUMP feed, 48 fins: an eighth of N4 into an eighth of N6; unfiltered, since DUMP feeds nothing} 1250 -480 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1380 200 0 0 {name=N7 model=nmos_lvt l=1u nfin=4 nf=1 m=56}
C {lab_pin.sym} 1400 200 2 0 {name=l22 lab=VSS}
T {DUMP diode, an eighth of N6 at the same density: holds the fine legs' drains within a few tens of mV of VBM while they are steered off} 1250 300 0 0 0.18 0.18 {}
C {lab_pin.sym} 1460 0 2 0 {name=l23 lab=DUMP}
C {capa.sym} 1460 30 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1460 60 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 360 -100 1 0 {name=l25 lab=VF}
C {lab_pin.sym} 1100 -200 1 0 {name=l26 lab=VBQ}
C {lab_pin.sym} 80 -260 1 0 {name=l27 lab=SD}
