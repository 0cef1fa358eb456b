v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -400 120 -400 {lab=VDD}
N 120 -400 420 -400 {lab=VDD}
N 420 -400 820 -400 {lab=VDD}
N 120 -400 120 -350 {lab=VDD}
N 420 -400 420 -350 {lab=VDD}
N 820 -400 820 -370 {lab=VDD}
N -300 -440 760 -440 {lab=IPUMP}
N 760 -440 760 -340 {lab=IPUMP}
N 760 -340 780 -340 {lab=IPUMP}
N 120 -290 120 -260 {lab=D1}
N 120 -260 120 -190 {lab=D1}
N 120 -260 260 -260 {lab=D1}
N 260 -260 260 -320 {lab=D1}
N 160 -320 260 -320 {lab=D1}
N 260 -320 380 -320 {lab=D1}
N 40 -260 120 -260 {lab=D1}
N -300 -160 0 -160 {lab=VCTRL}
N 0 -160 80 -160 {lab=VCTRL}
N 0 -160 0 60 {lab=VCTRL}
N 0 60 620 60 {lab=VCTRL}
N 620 60 620 -160 {lab=VCTRL}
N 620 -160 680 -160 {lab=VCTRL}
N 420 -290 420 -240 {lab=DUMMY}
N 420 -240 420 -190 {lab=DUMMY}
N 420 -240 500 -240 {lab=DUMMY}
N 500 -240 500 -160 {lab=DUMMY}
N 460 -160 500 -160 {lab=DUMMY}
N 500 -240 500 -280 {lab=DUMMY}
N 500 -280 1080 -280 {lab=DUMMY}
N 1080 -280 1080 -160 {lab=DUMMY}
N 1040 -160 1080 -160 {lab=DUMMY}
N 1080 -160 1080 -60 {lab=DUMMY}
N 1000 -130 1000 -60 {lab=DUMMY}
N 1000 -60 1000 10 {lab=DUMMY}
N 1000 -60 1080 -60 {lab=DUMMY}
N 1080 -60 1180 -60 {lab=DUMMY}
N 1080 -60 1080 20 {lab=DUMMY}
N 120 -130 120 -100 {lab=TN}
N 420 -130 420 -100 {lab=TN}
N 120 -100 270 -100 {lab=TN}
N 270 -100 420 -100 {lab=TN}
N 270 -100 270 -70 {lab=TN}
N 420 -100 520 -100 {lab=TN}
N -300 -40 230 -40 {lab=NB}
N 820 -310 820 -250 {lab=TP}
N 720 -250 820 -250 {lab=TP}
N 820 -250 1000 -250 {lab=TP}
N 720 -250 720 -190 {lab=TP}
N 1000 -250 1000 -190 {lab=TP}
N 640 -250 720 -250 {lab=TP}
N 720 -130 720 -80 {lab=D2}
N 720 -80 720 -20 {lab=D2}
N 720 -20 720 10 {lab=D2}
N 660 -80 720 -80 {lab=D2}
N 720 -20 820 -20 {lab=D2}
N 820 -20 820 40 {lab=D2}
N 760 40 820 40 {lab=D2}
N 820 40 960 40 {lab=D2}
N 270 -10 270 120 {lab=VSS}
N 720 70 720 120 {lab=VSS}
N 1000 70 1000 120 {lab=VSS}
N 1080 80 1080 120 {lab=VSS}
N -300 120 270 120 {lab=VSS}
N 270 120 720 120 {lab=VSS}
N 720 120 1000 120 {lab=VSS}
N 1000 120 1080 120 {lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=IPUMP}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=NB}
C {iopin.sym} 1180 -60 0 0 {name=p4 lab=DUMMY}
C {iopin.sym} -300 -400 2 0 {name=p5 lab=VDD}
C {iopin.sym} -300 120 2 0 {name=p6 lab=VSS}
C {asap7/nfet.sym} 100 -160 0 0 {name=Nn1 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 120 -160 2 0 {name=l4 lab=VSS}
T {NMOS pair covers the upper half of VCTRL} 140 -235 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 440 -160 0 1 {name=Nn2 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 420 -160 0 0 {name=l8 lab=VSS}
T {matches Nn1} 440 -135 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 140 -320 2 0 {name=Np3 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 120 -320 0 0 {name=l12 lab=VDD}
T {mirror load} -90 -335 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 400 -320 2 1 {name=Np4 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 420 -320 2 0 {name=l16 lab=VDD}
T {mirror load} 440 -385 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 250 -40 0 0 {name=Nntail model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 270 -40 2 0 {name=l20 lab=VSS}
T {10 uA tail} 300 10 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 700 -160 2 1 {name=Np1 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 720 -160 2 0 {name=l24 lab=VDD}
T {PMOS pair covers the lower half of VCTRL} 740 -110 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 1020 -160 2 0 {name=Np2 model=pmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 1000 -160 0 0 {name=l28 lab=VDD}
T {matches Np1} 1100 -180 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 740 40 0 1 {name=Nn3 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 720 40 0 0 {name=l32 lab=VSS}
T {mirror load} 600 95 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 980 40 0 0 {name=Nn4 model=nmos_lvt l=40n nfin=8 nf=2 m=1}
C {lab_pin.sym} 1000 40 2 0 {name=l36 lab=VSS}
T {mirror load} 860 95 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 800 -340 2 1 {name=Nptail model=pmos_lvt l=300n nfin=8 nf=8 m=1}
C {lab_pin.sym} 820 -340 2 0 {name=l40 lab=VDD}
T {10 uA tail} 845 -395 0 0 0.2 0.2 {}
C {capa.sym} 1080 50 0 0 {name=Cdummy m=1 value="\{1p*cspread\}"}
T {holds DUMMY while a pulse outruns the follower} 1100 90 0 0 0.2 0.2 {}
C {lab_wire.sym} 40 -260 0 0 {name=l43 lab=D1}
C {capa.sym} 40 -230 0 0 {name=Cwd1 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 40 -200 0 0 {name=l44 lab=VSS}
C {lab_wire.sym} 660 -80 0 0 {name=l45 lab=D2}
C {capa.sym} 660 -50 0 0 {name=Cwd2 m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 660 -20 0 0 {name=l46 lab=VSS}
C {lab_wire.sym} 520 -100 0 0 {name=l47 lab=TN}
C {capa.sym} 520 -70 0 0 {name=Cwtn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 520 -40 0 0 {name=l48 lab=VSS}
C {lab_wire.sym} 640 -250 0 0 {name=l49 lab=TP}
C {capa.sym} 640 -220 0 0 {name=Cwtp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 640 -190 0 0 {name=l50 lab=VSS}
