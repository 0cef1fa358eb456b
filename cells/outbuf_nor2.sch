v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -280 20 -280 {lab=VDD}
N 20 -280 20 -250 {lab=VDD}
N -300 -40 -60 -40 {lab=A}
N -60 -100 -60 -40 {lab=A}
N -60 -40 -60 40 {lab=A}
N -60 -100 -20 -100 {lab=A}
N -60 40 -20 40 {lab=A}
N -300 100 -100 100 {lab=B}
N -100 -220 -100 100 {lab=B}
N -100 -220 -20 -220 {lab=B}
N -100 100 140 100 {lab=B}
N 140 40 140 100 {lab=B}
N 140 40 180 40 {lab=B}
N 20 -190 20 -160 {lab=MID}
N 20 -160 20 -130 {lab=MID}
N 20 -160 60 -160 {lab=MID}
N 60 -160 300 -160 {lab=MID}
N 20 -70 20 -40 {lab=Y}
N 20 -40 20 10 {lab=Y}
N 20 -40 220 -40 {lab=Y}
N 220 -40 220 10 {lab=Y}
N 220 -40 400 -40 {lab=Y}
N 20 70 20 140 {lab=VSS}
N 220 70 220 140 {lab=VSS}
N -300 140 20 140 {lab=VSS}
N 20 140 220 140 {lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 100 0 0 {name=p2 lab=B}
C {opin.sym} 400 -40 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -280 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 140 2 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 40 0 0 {name=NNA model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 40 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 200 40 0 0 {name=NNB model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 40 2 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} 0 -100 2 1 {name=NPA model=pmos_lvt l=20n nfin=8 nf=1 m=1}
C {lab_pin.sym} 20 -100 2 0 {name=l3 lab=VDD}
C {asap7/pfet.sym} 0 -220 2 1 {name=NPB model=pmos_lvt l=20n nfin=8 nf=1 m=1}
C {lab_pin.sym} 20 -220 2 0 {name=l4 lab=VDD}
C {lab_wire.sym} 60 -160 0 0 {name=l5 lab=MID}
C {capa.sym} 300 -130 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 300 -100 2 0 {name=l6 lab=VSS}
T {8 fins each, twice the NMOS,
because they are stacked} 140 -250 0 0 0.2 0.2 {}
T {4 fins each, so the clock
edge passes one device} 330 30 0 0 0.2 0.2 {}
