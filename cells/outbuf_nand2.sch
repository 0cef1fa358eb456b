v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NAND2} -300 -340 0 0 0.4 0.4 {}
N -300 -240 20 -240 {lab=VDD}
N 20 -240 160 -240 {lab=VDD}
N 20 -240 20 -150 {lab=VDD}
N 160 -240 160 -150 {lab=VDD}
N -300 -40 -60 -40 {lab=A}
N -60 -120 -60 -40 {lab=A}
N -60 -40 -60 0 {lab=A}
N -60 -120 -20 -120 {lab=A}
N -60 0 -20 0 {lab=A}
N -300 100 -100 100 {lab=B}
N -100 100 -20 100 {lab=B}
N -100 -200 -100 100 {lab=B}
N -100 -200 100 -200 {lab=B}
N 100 -200 100 -120 {lab=B}
N 100 -120 120 -120 {lab=B}
N 20 -90 20 -60 {lab=Y}
N 160 -90 160 -60 {lab=Y}
N 20 -60 160 -60 {lab=Y}
N 160 -60 300 -60 {lab=Y}
N 20 -60 20 -30 {lab=Y}
N 20 30 20 50 {lab=MID}
N 20 50 20 70 {lab=MID}
N 20 50 60 50 {lab=MID}
N 60 50 100 50 {lab=MID}
N 20 130 20 180 {lab=VSS}
N 100 110 100 180 {lab=VSS}
N -300 180 20 180 {lab=VSS}
N 20 180 100 180 {lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 100 0 0 {name=p2 lab=B}
C {opin.sym} 300 -60 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -240 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 180 2 0 {name=p5 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NNA model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l1 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=NNB model=nmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 100 2 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=NPA model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l3 lab=VDD}
C {asap7/pfet.sym} 140 -120 2 1 {name=NPB model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 160 -120 2 0 {name=l4 lab=VDD}
C {lab_wire.sym} 60 50 0 0 {name=l5 lab=MID}
C {capa.sym} 100 80 0 0 {name=C1 m=1 value="\{0.15f*wire*cspread\}"}
T {2 fins each: SR latch and decode, static loads only} 130 10 0 0 0.2 0.2 {}
