v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -480 320 -480 {lab=VDD}
N 320 -480 520 -480 {lab=VDD}
N 320 -480 320 -430 {lab=VDD}
N 520 -480 520 -430 {lab=VDD}
N 320 -370 320 -360 {lab=MREF}
N 320 -360 320 -350 {lab=MREF}
N 320 -360 260 -360 {lab=MREF}
N 520 -370 520 -360 {lab=MSRC}
N 520 -360 520 -350 {lab=MSRC}
N 520 -360 580 -360 {lab=MSRC}
N 360 -400 400 -400 {lab=IPUMP}
N 400 -400 480 -400 {lab=IPUMP}
N 400 -400 400 -320 {lab=IPUMP}
N -300 -260 320 -260 {lab=IPUMP}
N 320 -290 320 -260 {lab=IPUMP}
N 320 -260 400 -260 {lab=IPUMP}
N 400 -320 400 -260 {lab=IPUMP}
N 360 -320 400 -320 {lab=IPUMP}
N 400 -320 480 -320 {lab=IPUMP}
N 520 -290 520 -240 {lab=PS}
N 420 -240 520 -240 {lab=PS}
N 520 -240 620 -240 {lab=PS}
N 620 -240 720 -240 {lab=PS}
N 420 -240 420 -210 {lab=PS}
N 620 -240 620 -210 {lab=PS}
N -300 -180 380 -180 {lab=UP}
N -300 -120 560 -120 {lab=UPB}
N 560 -120 560 -180 {lab=UPB}
N 560 -180 580 -180 {lab=UPB}
N 420 -150 420 0 {lab=DUMMY}
N 420 0 420 150 {lab=DUMMY}
N -300 0 420 0 {lab=DUMMY}
N 620 -150 620 0 {lab=VCTRL}
N 620 0 620 150 {lab=VCTRL}
N 620 0 800 0 {lab=VCTRL}
N -300 120 560 120 {lab=DN}
N 560 120 560 180 {lab=DN}
N 560 180 580 180 {lab=DN}
N -300 180 380 180 {lab=DNB}
N 420 210 420 240 {lab=NS}
N 620 210 620 240 {lab=NS}
N 420 240 520 240 {lab=NS}
N 520 240 620 240 {lab=NS}
N 620 240 720 240 {lab=NS}
N 520 240 520 290 {lab=NS}
N -300 320 480 320 {lab=NG}
N 520 350 520 400 {lab=VSS}
N 720 300 720 400 {lab=VSS}
N -300 400 520 400 {lab=VSS}
N 520 400 720 400 {lab=VSS}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 120 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 180 0 0 {name=p4 lab=DNB}
C {ipin.sym} -300 -260 0 0 {name=p5 lab=IPUMP}
C {ipin.sym} -300 320 0 0 {name=p6 lab=NG}
C {iopin.sym} 800 0 0 0 {name=p7 lab=VCTRL}
C {iopin.sym} -300 0 2 0 {name=p8 lab=DUMMY}
C {iopin.sym} -300 -480 2 0 {name=p9 lab=VDD}
C {iopin.sym} -300 400 2 0 {name=p10 lab=VSS}
C {asap7/pfet.sym} 340 -400 2 0 {name=Nref model=pmos_lvt l=900n nfin=8 nf=96 m=1}
C {lab_pin.sym} 320 -400 0 0 {name=l4 lab=VDD}
T {900n x 768 fins: W/L of 300n x 256 for the headroom, three times the fins for the Icp spread} -20 -420 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 340 -320 2 0 {name=Nrefcas model=pmos_lvt l=40n nfin=8 nf=64 m=1}
C {lab_pin.sym} 320 -320 0 0 {name=l1 lab=VDD}
T {self-cascode top, 512 fins at 40n: holds MREF a few tens of mV below VDD,} -20 -330 0 0 0.2 0.2 {}
T {so Nref's drop no longer follows its own VSG} -20 -310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 -400 2 1 {name=Nsrc model=pmos_lvt l=900n nfin=8 nf=96 m=1}
C {lab_pin.sym} 520 -400 2 0 {name=l8 lab=VDD}
T {1:1 with Nref} 600 -410 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 500 -320 2 1 {name=Nsrccas model=pmos_lvt l=40n nfin=8 nf=64 m=1}
C {lab_pin.sym} 520 -320 2 0 {name=l2 lab=VDD}
T {same as Nrefcas: takes up the VSD difference to PS} 620 -310 0 0 0.2 0.2 {}
C {lab_wire.sym} 260 -360 0 0 {name=l6 lab=MREF}
C {capa.sym} 260 -330 0 0 {name=Cwmref m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 260 -300 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 580 -360 0 0 {name=l7 lab=MSRC}
C {capa.sym} 580 -330 0 0 {name=Cwmsrc m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 580 -300 0 0 {name=l5 lab=VSS}
C {asap7/pfet.sym} 400 -180 2 1 {name=Nupoff model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 420 -180 2 0 {name=l16 lab=VDD}
T {matches Nupon} 440 -90 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 600 -180 2 1 {name=Nupon model=pmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 620 -180 2 0 {name=l12 lab=VDD}
T {16 fins, small drop where Nsrc has least headroom} 640 -130 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 400 180 0 0 {name=Ndnoff model=nmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 420 180 2 0 {name=l24 lab=VSS}
T {matches Ndnon} 440 50 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 600 180 0 0 {name=Ndnon model=nmos_lvt l=20n nfin=4 nf=4 m=1}
C {lab_pin.sym} 620 180 2 0 {name=l20 lab=VSS}
T {16 fins, small drop where Nsnk has least headroom} 640 110 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 500 320 0 0 {name=Nsnk model=nmos_lvt l=600n nfin=8 nf=64 m=1}
C {lab_pin.sym} 520 320 2 0 {name=l28 lab=VSS}
T {gate set by the replica; 600n x 512 fins, twice the fins at the same W/L for its offset, no more because NG carries its gate} 600 330 0 0 0.2 0.2 {}
C {lab_wire.sym} 720 -240 0 0 {name=l33 lab=PS}
C {capa.sym} 720 -210 0 0 {name=Cwps m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 720 -180 0 0 {name=l30 lab=VSS}
C {lab_wire.sym} 720 240 0 0 {name=l31 lab=NS}
C {capa.sym} 720 270 0 0 {name=Cwns m=1 value="\{0.15f*wire*cspread\}"}
