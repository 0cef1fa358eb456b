v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock gate, NOR2} -300 -380 0 0 0.4 0.4 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 20 -250 {lab=VDD}
N 20 -190 20 -170 {lab=MID}
N 20 -170 20 -150 {lab=MID}
N 20 -170 60 -170 {lab=MID}
N 60 -170 240 -170 {lab=MID}
N 20 -90 20 -40 {lab=Y}
N 20 -40 20 -30 {lab=Y}
N 20 -40 160 -40 {lab=Y}
N 160 -40 300 -40 {lab=Y}
N 160 -40 160 -30 {lab=Y}
N 20 30 20 80 {lab=VSS}
N 160 30 160 80 {lab=VSS}
N -300 80 20 80 {lab=VSS}
N 20 80 160 80 {lab=VSS}
N -300 -120 -60 -120 {lab=A}
N -60 -120 -20 -120 {lab=A}
N -60 -120 -60 0 {lab=A}
N -60 0 -20 0 {lab=A}
N -300 -220 -100 -220 {lab=B}
N -100 -220 -20 -220 {lab=B}
N -100 -220 -100 40 {lab=B}
N -100 40 100 40 {lab=B}
N 100 40 100 0 {lab=B}
N 100 0 120 0 {lab=B}
C {ipin.sym} -300 -120 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -220 0 0 {name=p2 lab=B}
C {opin.sym} 300 -40 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 80 2 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNA model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 140 0 0 0 {name=NNB model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 160 0 2 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=NPA model=pmos_lvt l=20n nfin=8 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=VDD}
C {asap7/pfet.sym} 0 -220 2 1 {name=NPB model=pmos_lvt l=20n nfin=8 nf=1 m=1}
C {lab_pin.sym} 20 -220 2 0 {name=l4 lab=VDD}
C {lab_wire.sym} 60 -170 0 0 {name=l5 lab=MID}
C {capa.sym} 240 -140 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 240 -110 2 0 {name=l6 lab=VSS}
T {8 fins each: the stacked pull-up
drives the first corrector stage} 280 -260 0 0 0.2 0.2 {}
T {4 fins} 180 10 0 0 0.2 0.2 {}
