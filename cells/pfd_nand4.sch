v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -320 20 -320 {lab=VDD}
N 20 -320 160 -320 {lab=VDD}
N 160 -320 300 -320 {lab=VDD}
N 300 -320 440 -320 {lab=VDD}
N 20 -320 20 -150 {lab=VDD}
N 160 -320 160 -150 {lab=VDD}
N 300 -320 300 -150 {lab=VDD}
N 440 -320 440 -150 {lab=VDD}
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
N -300 200 -140 200 {lab=C}
N -140 200 -20 200 {lab=C}
N -140 -240 -140 200 {lab=C}
N -140 -240 240 -240 {lab=C}
N 240 -240 240 -120 {lab=C}
N 240 -120 260 -120 {lab=C}
N -300 300 -180 300 {lab=D}
N -180 300 -20 300 {lab=D}
N -180 -280 -180 300 {lab=D}
N -180 -280 380 -280 {lab=D}
N 380 -280 380 -120 {lab=D}
N 380 -120 400 -120 {lab=D}
N 20 -90 20 -60 {lab=Y}
N 160 -90 160 -60 {lab=Y}
N 300 -90 300 -60 {lab=Y}
N 440 -90 440 -60 {lab=Y}
N 20 -60 160 -60 {lab=Y}
N 160 -60 300 -60 {lab=Y}
N 300 -60 440 -60 {lab=Y}
N 440 -60 580 -60 {lab=Y}
N 20 -60 20 -30 {lab=Y}
N 20 30 20 50 {lab=s1}
N 20 50 20 70 {lab=s1}
N 20 50 60 50 {lab=s1}
N 60 50 260 50 {lab=s1}
N 20 130 20 150 {lab=s2}
N 20 150 20 170 {lab=s2}
N 20 150 60 150 {lab=s2}
N 60 150 180 150 {lab=s2}
N 20 230 20 250 {lab=s3}
N 20 250 20 270 {lab=s3}
N 20 250 60 250 {lab=s3}
N 60 250 100 250 {lab=s3}
N 20 330 20 380 {lab=VSS}
N 100 310 100 380 {lab=VSS}
N 180 210 180 380 {lab=VSS}
N 260 110 260 380 {lab=VSS}
N -300 380 20 380 {lab=VSS}
N 20 380 100 380 {lab=VSS}
N 100 380 180 380 {lab=VSS}
N 180 380 260 380 {lab=VSS}
C {ipin.sym} -300 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -300 100 0 0 {name=p2 lab=B}
C {ipin.sym} -300 200 0 0 {name=p3 lab=C}
C {ipin.sym} -300 300 0 0 {name=p4 lab=D}
C {opin.sym} 580 -60 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 -320 2 0 {name=p6 lab=VDD}
C {iopin.sym} -300 380 2 0 {name=p7 lab=VSS}
C {asap7/pfet.sym} 0 -120 2 1 {name=Np1 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 20 -120 2 0 {name=l20 lab=VDD}
C {asap7/pfet.sym} 140 -120 2 1 {name=Np2 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 160 -120 2 0 {name=l24 lab=VDD}
C {asap7/pfet.sym} 280 -120 2 1 {name=Np3 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 300 -120 2 0 {name=l28 lab=VDD}
C {asap7/pfet.sym} 420 -120 2 1 {name=Np4 model=pmos_lvt l=20n nfin=2 nf=1 m=1}
C {lab_pin.sym} 440 -120 2 0 {name=l32 lab=VDD}
C {asap7/nfet.sym} 0 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 0 2 0 {name=l4 lab=VSS}
C {asap7/nfet.sym} 0 100 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
C {asap7/nfet.sym} 0 200 0 0 {name=Nn3 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 200 2 0 {name=l12 lab=VSS}
C {asap7/nfet.sym} 0 300 0 0 {name=Nn4 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 300 2 0 {name=l16 lab=VSS}
C {lab_wire.sym} 60 50 0 0 {name=l33 lab=s1}
C {lab_wire.sym} 60 150 0 0 {name=l35 lab=s2}
C {lab_wire.sym} 60 250 0 0 {name=l37 lab=s3}
C {capa.sym} 260 80 0 0 {name=Cs1 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 180 180 0 0 {name=Cs2 value=\{0.15f*wire*cspread\} m=1}
C {capa.sym} 100 280 0 0 {name=Cs3 value=\{0.15f*wire*cspread\} m=1}
T {Four fins in the stack of four hold the falling edge near that of pfd_nand2} 320 160 0 0 0.2 0.2 {}
