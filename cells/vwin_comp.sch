v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage comparator with no compensation: continuous in time, so nothing clocked reaches the inputs} 40 240 0 0 0.25 0.25 {}
T {Balanced at zero input because N5 matches N3 and N6 carries half the tail} 40 270 0 0 0.25 0.25 {}
T {tail 0.5 uA: mirror of the bias diode,
500n so it keeps its current down to 0.1 V} 360 -240 0 0 0.2 0.2 {}
T {input pair 32 fins each: 6.3 mV
sigma a device, and deep subthreshold
for tail headroom at 0.42 V} -60 -40 0 0 0.2 0.2 {}
T {32 fins, matches N1} 500 -150 0 0 0.2 0.2 {}
T {mirror 32 fins, 200n: in subthreshold
its offset counts as much as the pair's} 40 80 0 0 0.2 0.2 {}
T {32 fins, 200n} 460 80 0 0 0.2 0.2 {}
T {second stage, same size
and current density as N3} 620 80 0 0 0.2 0.2 {}
T {load 0.25 uA, half of the tail} 660 -130 0 0 0.2 0.2 {}
N 40 -260 320 -260 {lab=VDD}
N 320 -260 600 -260 {lab=VDD}
N 320 -230 320 -260 {lab=VDD}
N 600 -110 600 -260 {lab=VDD}
N 40 -200 280 -200 {lab=PB}
N 320 -170 320 -140 {lab=tail}
N 200 -140 320 -140 {lab=tail}
N 320 -140 440 -140 {lab=tail}
N 200 -140 200 -110 {lab=tail}
N 440 -140 440 -110 {lab=tail}
N 40 -80 160 -80 {lab=INP}
N 40 -320 520 -320 {lab=INN}
N 520 -320 520 -80 {lab=INN}
N 520 -80 480 -80 {lab=INN}
N 200 -50 200 0 {lab=d1}
N 200 0 200 30 {lab=d1}
N 200 0 320 0 {lab=d1}
N 320 0 320 60 {lab=d1}
N 240 60 320 60 {lab=d1}
N 320 60 400 60 {lab=d1}
N 440 -50 440 0 {lab=x}
N 440 0 440 30 {lab=x}
N 440 0 560 0 {lab=x}
N 560 0 560 60 {lab=x}
N 600 -50 600 0 {lab=OUT}
N 600 0 600 30 {lab=OUT}
N 600 0 780 0 {lab=OUT}
N 640 -80 680 -80 {lab=PB}
N 200 90 200 140 {lab=VSS}
N 440 90 440 140 {lab=VSS}
N 600 90 600 140 {lab=VSS}
N 40 140 200 140 {lab=VSS}
N 200 140 440 140 {lab=VSS}
N 440 140 600 140 {lab=VSS}
C {ipin.sym} 40 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} 40 -320 0 0 {name=p2 lab=INN}
C {opin.sym} 780 0 0 0 {name=p3 lab=OUT}
C {ipin.sym} 40 -200 0 0 {name=p4 lab=PB}
C {iopin.sym} 40 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 140 0 1 {name=p6 lab=VSS}
C {asap7/pfet.sym} 300 -200 2 1 {name=Nt model=pmos_lvt l=500n nfin=4 nf=1 m=1}
C {asap7/pfet.sym} 180 -80 2 1 {name=N1 model=pmos_lvt l=40n nfin=32 nf=1 m=1}
C {asap7/pfet.sym} 460 -80 2 0 {name=N2 model=pmos_lvt l=40n nfin=32 nf=1 m=1}
C {asap7/nfet.sym} 220 60 0 1 {name=N3 model=nmos_lvt l=200n nfin=32 nf=1 m=1}
C {asap7/nfet.sym} 420 60 0 0 {name=N4 model=nmos_lvt l=200n nfin=32 nf=1 m=1}
C {asap7/nfet.sym} 580 60 0 0 {name=N5 model=nmos_lvt l=200n nfin=32 nf=1 m=1}
C {asap7/pfet.sym} 620 -80 2 0 {name=N6 model=pmos_lvt l=500n nfin=2 nf=1 m=1}
C {lab_pin.sym} 680 -80 0 1 {name=l1 lab=PB}
C {lab_pin.sym} 320 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 200 -80 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 440 -80 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 600 -80 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 200 60 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 600 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 200 -140 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=d1}
C {lab_pin.sym} 560 0 0 1 {name=l11 lab=x}
C {capa.sym} 820 120 0 0 {name=Ctail value="\{0.15f*wire*cspread\}" m=1}
C {lab_pin.sym} 820 90 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 820 150 0 0 {name=l13 lab=VSS}
C {capa.sym} 900 120 0 0 {name=Cd1 value="\{0.15f*wire*cspread\}" m=1}
C {lab_pin.sym} 900 90 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 900 150 0 0 {name=l15 lab=VSS}
C {capa.sym} 980 120 0 0 {name=Cx value="\{0.15f*wire*cspread\}" m=1}
C {lab_pin.sym} 980 90 0 0 {name=l16 lab=x}
C {lab_pin.sym} 980 150 0 0 {name=l17 lab=VSS}
T {wire loads} 840 170 0 0 0.2 0.2 {}
