v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -240 20 -240 {lab=VDD}
N 20 -240 160 -240 {lab=VDD}
N 20 -240 20 -150 {lab=VDD}
N 160 -240 160 -150 {lab=VDD}
N -300 -40 -60 -40 {lab=A}
N -60 -120 -60 -40 {lab=A}
N -60 -40 -60 0 {lab=A}
N -60 -120 -20 -120 {lab=A}
N -60 0 -20 0 {lab=A}
N -300 100 -100 100 {lab=RSTB}
N -100 100 -20 100 {lab=RSTB}
N -100 -200 -100 100 {lab=RSTB}
N -100 -200 100 -200 {lab=RSTB}
N 100 -200 100 -120 {lab=RSTB}
N 100 -120 120 -120 {lab=RSTB}
N 20 -90 20 -60 {lab=Y}
N 160 -90 160 -60 {lab=Y}
N 20 -60 160 -60 {lab=Y}
N 160 -60 300 -60 {lab=Y}
N 20 -60 20 -30 {lab=Y}
N 20 30 20 50 {lab=s1}
N 20 50 20 70 {lab=s1}
N 20 50 60 50 {lab=s1}
N 60 50 100 50 {lab=s1}
N 20 130 20 180 {lab=VSS}
N 100 110 100 180 {lab=VSS}
N -300 180 20 180 {lab=VSS}
N 20 180 100 180 {lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 100 0 0 {name=p2 lab=RSTB}
C {opin.sym} 300 -60 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -240 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 180 2 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=Np1 model=pmos_lvt l=120n nfin=1 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l12 lab=VDD}
T {as pfd_dly: sets the delay of the reset's leading edge} -300 -180 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 140 -120 2 1 {name=Np2 model=pmos_lvt l=20n nfin=1 nf=1 m=1}
C {lab_pin.sym} 160 -120 2 0 {name=l16 lab=VDD}
T {holds the reset while RSTB is low; static, so one short fin for the least load on Y} 180 -200 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 0 0 0 0 {name=Nn1 model=nmos_lvt l=120n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=Nn2 model=nmos_lvt l=120n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
T {two fins each, so the stack pulls down as one fin of pfd_dly} -280 220 0 0 0.2 0.2 {}
C {lab_wire.sym} 60 50 0 0 {name=l17 lab=s1}
C {capa.sym} 100 80 0 0 {name=Cs1 value=\{0.15f*wire*cspread\} m=1}
T {Reset delay stage with the hold: Y is high while A or RSTB is low} -280 -340 0 0 0.3 0.3 {}
