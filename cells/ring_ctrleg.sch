v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
T {CTR DAC leg of `weight` LSB, switched at logic speed: a static leg on VBS into the summing diode, and a PMOS and an NMOS fine leg into one tail, steered between VBM and DUMP} -300 -460 0 0 0.35 0.35 {}
T {Every device is `weight` in parallel (m=weight), set on each instance in the ring's bias. The fine legs always conduct, so a code change moves the tail only by the few mV between VBM and DUMP.} -300 -420 0 0 0.2 0.2 {}
N 20 -90 20 -140 {lab=SUM}
N 20 -30 20 0 {lab=NS}
N 20 0 20 30 {lab=NS}
N 20 0 80 0 {lab=NS}
N -20 -60 -80 -60 {lab=BS}
N -20 60 -80 60 {lab=VBS}
N 20 90 20 140 {lab=VSS}
N 620 -130 620 -170 {lab=VDD}
N 580 -100 540 -100 {lab=VFP}
N 620 -70 620 -40 {lab=NF}
N 560 -40 620 -40 {lab=NF}
N 620 -40 700 -40 {lab=NF}
N 700 -40 760 -40 {lab=NF}
N 760 -40 860 -40 {lab=NF}
N 560 -40 560 -10 {lab=NF}
N 700 -40 700 -10 {lab=NF}
N 560 50 560 100 {lab=VBM}
N 700 50 700 100 {lab=DUMP}
N 520 20 500 20 {lab=BS}
N 660 20 640 20 {lab=BS}
N 860 -40 860 90 {lab=NF}
N 820 120 780 120 {lab=VFN}
N 860 150 860 190 {lab=VSS}
N 240 240 270 240 {lab=B}
N 330 240 380 240 {lab=BS}
N 380 240 440 240 {lab=BS}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=B}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=VBS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=VFP}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=VFN}
C {opin.sym} 1100 -200 0 0 {name=p5 lab=SUM}
C {opin.sym} 1100 -160 0 0 {name=p6 lab=VBM}
C {opin.sym} 1100 -120 0 0 {name=p7 lab=DUMP}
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
T {fine legs and their steering pair} 520 -260 0 0 0.25 0.25 {}
C {asap7/pfet.sym} 600 -100 2 1 {name=N5 model=pmos_lvt l=320n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 620 -100 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 540 -100 0 0 {name=l17 lab=VFP}
T {1 fin at 320n an LSB, the density of the diode VFP: 8 times the area of the former 40n copy, so less flicker noise and offset at the same gm/I} 460 -230 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 540 20 0 0 {name=N6 model=nmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 560 20 2 0 {name=l18 lab=VSS}
C {lab_pin.sym} 500 20 0 0 {name=l19 lab=BS}
C {lab_pin.sym} 560 100 0 0 {name=l20 lab=VBM}
C {asap7/pfet.sym} 680 20 2 1 {name=N7 model=pmos_lvt l=20n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 700 20 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 640 20 0 0 {name=l22 lab=BS}
C {lab_pin.sym} 700 100 0 0 {name=l23 lab=DUMP}
T {steering pair on BS alone, 1 fin an LSB: the NMOS to VBM and the PMOS to DUMP, so no leg needs an inverter. Both are nearly off for a moment at the crossing, but the tail carries only the difference of the two fine legs, near zero at VMID, so it hardly moves then.} 460 140 0 0 0.18 0.18 {}
C {capa.sym} 760 -10 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 760 20 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 840 120 0 0 {name=N10 model=nmos_lvt l=320n nfin=1 nf=1 m=\{weight\}}
C {lab_pin.sym} 860 120 2 0 {name=l31 lab=VSS}
C {lab_pin.sym} 780 120 0 0 {name=l32 lab=VFN}
C {lab_pin.sym} 860 190 0 0 {name=l33 lab=VSS}
T {1 fin at 320n an LSB, the density of the diode VFN, for the same reason as the PMOS leg} 780 230 0 0 0.18 0.18 {}
T {bit edge} 200 200 0 0 0.25 0.25 {}
C {res.sym} 300 240 1 0 {name=R1 value=\{250k*rspread\} m=\{weight\}}
C {lab_pin.sym} 240 240 0 0 {name=l35 lab=B}
C {capa.sym} 380 270 0 0 {name=C5 value=\{4f*cspread\} m=\{weight\}}
C {lab_pin.sym} 380 300 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 380 240 1 0 {name=l37 lab=BS}
C {capa.sym} 440 270 0 0 {name=C6 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 440 300 0 0 {name=l38 lab=VSS}
T {250 kohm and 4 fF an LSB (about 1 ns): with the code's own edges the former steering pairs kicked VBP by up to 0.8 % for 0.2 ns at a carry (bias bench, tt). Every weight has the same time constant, so in a carry the legs turning on and those turning off couple opposite charges into VBM at the same moment.} 200 340 0 0 0.18 0.18 {}
