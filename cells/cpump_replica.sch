v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -980 -660 -660 -660 {lab=IPUMP}
N -660 -660 490 -660 {lab=IPUMP}
N 490 -660 690 -660 {lab=IPUMP}
N 690 -660 940 -660 {lab=IPUMP}
N -660 -660 -660 -520 {lab=IPUMP}
N -660 -520 -640 -520 {lab=IPUMP}
N 490 -660 490 -520 {lab=IPUMP}
N 490 -520 510 -520 {lab=IPUMP}
N 690 -660 690 -560 {lab=IPUMP}
N 690 -560 710 -560 {lab=IPUMP}
N 690 -560 690 -480 {lab=IPUMP}
N 690 -480 710 -480 {lab=IPUMP}
N 940 -660 940 -520 {lab=IPUMP}
N 940 -520 960 -520 {lab=IPUMP}
N -980 -600 -600 -600 {lab=VDD}
N -600 -600 -300 -600 {lab=VDD}
N -300 -600 0 -600 {lab=VDD}
N 0 -600 200 -600 {lab=VDD}
N 200 -600 400 -600 {lab=VDD}
N 400 -600 550 -600 {lab=VDD}
N 550 -600 750 -600 {lab=VDD}
N 750 -600 1000 -600 {lab=VDD}
N -600 -600 -600 -550 {lab=VDD}
N -300 -600 -300 -550 {lab=VDD}
N 0 -600 0 -550 {lab=VDD}
N 200 -600 200 -550 {lab=VDD}
N 400 -600 400 -550 {lab=VDD}
N 550 -600 550 -550 {lab=VDD}
N 750 -600 750 -590 {lab=VDD}
N 1000 -600 1000 -550 {lab=VDD}
N -980 300 -880 300 {lab=VSS}
N -880 300 -750 300 {lab=VSS}
N -750 300 -450 300 {lab=VSS}
N -450 300 100 300 {lab=VSS}
N 100 300 550 300 {lab=VSS}
N 550 300 750 300 {lab=VSS}
N 750 300 850 300 {lab=VSS}
N 850 300 1000 300 {lab=VSS}
N -880 -240 -880 300 {lab=VSS}
N -750 230 -750 300 {lab=VSS}
N -450 230 -450 300 {lab=VSS}
N 100 230 100 300 {lab=VSS}
N 550 230 550 300 {lab=VSS}
N 750 230 750 300 {lab=VSS}
N 850 -90 850 300 {lab=VSS}
N 1000 230 1000 300 {lab=VSS}
N -980 -380 -910 -380 {lab=VCTRL}
N -850 -380 -830 -380 {lab=VSLOW}
N -830 -380 -790 -380 {lab=VSLOW}
N -830 -380 -830 -300 {lab=VSLOW}
N -830 -300 -830 0 {lab=VSLOW}
N -880 -300 -830 -300 {lab=VSLOW}
N -830 0 -40 0 {lab=VSLOW}
N -600 -490 -600 -450 {lab=TP}
N -750 -450 -600 -450 {lab=TP}
N -600 -450 -450 -450 {lab=TP}
N -750 -450 -750 -410 {lab=TP}
N -450 -450 -450 -410 {lab=TP}
N -750 -350 -750 100 {lab=NG}
N -750 100 -750 170 {lab=NG}
N -750 100 400 100 {lab=NG}
N 400 -490 400 100 {lab=NG}
N 400 100 550 100 {lab=NG}
N 550 -490 550 -300 {lab=NG}
N 550 -300 550 100 {lab=NG}
N 550 100 550 140 {lab=NG}
N 550 140 550 170 {lab=NG}
N 490 140 550 140 {lab=NG}
N 490 140 490 200 {lab=NG}
N 490 200 510 200 {lab=NG}
N 550 100 650 100 {lab=NG}
N 650 100 650 200 {lab=NG}
N 650 200 710 200 {lab=NG}
N 550 -300 1100 -300 {lab=NG}
N -450 -350 -450 -300 {lab=PM}
N -450 -300 -450 120 {lab=PM}
N -450 120 -450 170 {lab=PM}
N -450 -300 -300 -300 {lab=PM}
N -300 -490 -300 -300 {lab=PM}
N -600 120 -520 120 {lab=PM}
N -520 120 -450 120 {lab=PM}
N -600 120 -600 200 {lab=PM}
N -710 200 -600 200 {lab=PM}
N -600 200 -490 200 {lab=PM}
N -260 -520 -100 -520 {lab=NA}
N -100 -520 -40 -520 {lab=NA}
N -100 -520 -100 -460 {lab=NA}
N -100 -460 0 -460 {lab=NA}
N 0 -490 0 -460 {lab=NA}
N 0 -460 0 -420 {lab=NA}
N 0 -420 0 -30 {lab=NA}
N 0 -420 60 -420 {lab=NA}
N 240 -520 300 -520 {lab=NM}
N 300 -520 360 -520 {lab=NM}
N 300 -520 300 -460 {lab=NM}
N 200 -460 300 -460 {lab=NM}
N 200 -490 200 -460 {lab=NM}
N 200 -460 200 -420 {lab=NM}
N 200 -420 200 -30 {lab=NM}
N 140 -420 200 -420 {lab=NM}
N 0 30 0 80 {lab=TN}
N 200 30 200 80 {lab=TN}
N 0 80 100 80 {lab=TN}
N 100 80 200 80 {lab=TN}
N 100 80 100 170 {lab=TN}
N 200 80 260 80 {lab=TN}
N -390 -250 280 -250 {lab=X}
N 280 -250 750 -250 {lab=X}
N -390 -380 -390 -250 {lab=X}
N -410 -380 -390 -380 {lab=X}
N 280 -250 280 0 {lab=X}
N 240 0 280 0 {lab=X}
N 750 -350 750 -250 {lab=X}
N 750 -250 750 -150 {lab=X}
N 750 -150 750 -30 {lab=X}
N 750 -150 850 -150 {lab=X}
N 850 -150 950 -150 {lab=X}
N 750 -530 750 -520 {lab=MRSRC}
N 750 -520 750 -510 {lab=MRSRC}
N 750 -520 870 -520 {lab=MRSRC}
N 750 -450 750 -410 {lab=RP}
N 750 -450 810 -450 {lab=RP}
N 750 30 750 60 {lab=RN}
N 750 60 750 170 {lab=RN}
N 750 60 810 60 {lab=RN}
N 1000 -490 1000 -200 {lab=NB}
N 1000 -200 1100 -200 {lab=NB}
N 1000 -200 1000 140 {lab=NB}
N 1000 140 1000 170 {lab=NB}
N 940 140 1000 140 {lab=NB}
N 940 140 940 200 {lab=NB}
N 940 200 960 200 {lab=NB}
N 940 200 940 340 {lab=NB}
N 160 340 940 340 {lab=NB}
N 160 200 160 340 {lab=NB}
N 140 200 160 200 {lab=NB}
C {ipin.sym} -980 -660 0 0 {name=p1 lab=IPUMP}
C {ipin.sym} -980 -380 0 0 {name=p2 lab=VCTRL}
C {opin.sym} 1100 -300 0 0 {name=p3 lab=NG}
C {opin.sym} 1100 -200 0 0 {name=p4 lab=NB}
C {iopin.sym} -980 -600 2 0 {name=p5 lab=VDD}
C {iopin.sym} -980 300 2 0 {name=p6 lab=VSS}
C {res.sym} -880 -380 3 0 {name=Rslow m=1 value="\{1meg*rspread\}"}
T {100 ns, so the pairs ignore the ripple of each pulse} -960 -440 0 0 0.18 0.18 {}
C {lab_wire.sym} -830 -300 0 0 {name=l51 lab=VSLOW}
C {capa.sym} -880 -270 0 0 {name=Cslow m=1 value="\{0.1p*cspread\}"}
T {small, because it loads VCTRL through Rslow} -960 -200 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -620 -520 2 1 {name=Nptail model=pmos_lvt l=300n nfin=8 nf=16 m=1}
C {lab_pin.sym} -600 -520 2 0 {name=l1 lab=VDD}
T {20 uA tail} -575 -470 0 0 0.18 0.18 {}
C {lab_wire.sym} -750 -450 0 0 {name=l52 lab=TP}
C {capa.sym} -600 -420 0 0 {name=Cwtp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -600 -390 0 0 {name=l2 lab=VSS}
C {asap7/pfet.sym} -770 -380 2 1 {name=Npa model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} -750 -380 2 0 {name=l3 lab=VDD}
T {PMOS pair covers the lower VCTRL range} -740 -320 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -430 -380 2 0 {name=Npb model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} -450 -380 0 0 {name=l4 lab=VDD}
T {matches Npa} -380 -420 0 0 0.18 0.18 {}
C {lab_wire.sym} -300 -300 0 0 {name=l53 lab=PM}
C {capa.sym} -520 150 0 0 {name=Cwpm m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} -520 180 0 0 {name=l5 lab=VSS}
C {asap7/nfet.sym} -730 200 0 1 {name=Npfold model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} -750 200 0 0 {name=l6 lab=VSS}
T {matches Npmirror} -740 250 0 0 0.18 0.18 {}
C {asap7/nfet.sym} -470 200 0 0 {name=Npmirror model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} -450 200 2 0 {name=l7 lab=VSS}
T {folds Npb and Nna onto NG} -430 250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -280 -520 2 0 {name=Nafold model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} -300 -520 0 0 {name=l8 lab=VDD}
T {pulls Nna current from NG through Npfold} -420 -580 0 0 0.18 0.18 {}
C {asap7/pfet.sym} -20 -520 2 1 {name=Namirror model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 0 -520 2 0 {name=l9 lab=VDD}
T {keeps Nna out of triode, NG sits too low for its drain} -240 -440 0 0 0.18 0.18 {}
C {lab_wire.sym} 60 -420 0 0 {name=l54 lab=NA}
C {capa.sym} 60 -390 0 0 {name=Cwna m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 60 -360 0 0 {name=l10 lab=VSS}
C {asap7/nfet.sym} -20 0 0 0 {name=Nna model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 0 0 2 0 {name=l11 lab=VSS}
T {NMOS pair covers the upper VCTRL range} -300 40 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 220 0 0 1 {name=Nnb model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 200 0 0 0 {name=l12 lab=VSS}
T {matches Nna} 300 -40 0 0 0.18 0.18 {}
C {lab_wire.sym} 200 80 0 0 {name=l55 lab=TN}
C {capa.sym} 260 110 0 0 {name=Cwtn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 260 140 0 0 {name=l13 lab=VSS}
C {asap7/nfet.sym} 120 200 0 1 {name=Nntail model=nmos_lvt l=40n nfin=8 nf=8 m=1}
C {lab_pin.sym} 100 200 0 0 {name=l14 lab=VSS}
T {20 uA tail} -60 250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 220 -520 2 0 {name=Nnmirror model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 200 -520 0 0 {name=l15 lab=VDD}
T {folds Nnb onto NG} 230 -440 0 0 0.18 0.18 {}
C {lab_wire.sym} 140 -420 0 0 {name=l56 lab=NM}
C {capa.sym} 140 -390 0 0 {name=Cwnm m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 140 -360 0 0 {name=l16 lab=VSS}
C {asap7/pfet.sym} 380 -520 2 1 {name=Nnfold model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 400 -520 2 0 {name=l17 lab=VDD}
T {matches Nnmirror} 420 -460 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 530 -520 2 1 {name=Nbase model=pmos_lvt l=300n nfin=8 nf=4 m=1}
C {lab_pin.sym} 550 -520 2 0 {name=l18 lab=VDD}
T {5 uA sets Nsnk at 40 uA when the loop is balanced} 570 -580 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 530 200 0 0 {name=Ndiode model=nmos_lvt l=600n nfin=8 nf=8 m=1}
C {lab_pin.sym} 550 200 2 0 {name=l19 lab=VSS}
T {64 fins at 600n and 5 uA, same density as Nsnk} 400 240 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 730 -560 2 1 {name=Nrsrc model=pmos_lvt l=900n nfin=8 nf=48 m=1}
C {lab_pin.sym} 750 -560 2 0 {name=l20 lab=VDD}
T {half-scale copies of Nsrc and Nsrccas (900n, 384 fins),} 770 -590 0 0 0.18 0.18 {}
T {so the replica source matches the main one at RP = PS} 770 -570 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 730 -480 2 1 {name=Nrsrccas model=pmos_lvt l=40n nfin=8 nf=32 m=1}
C {lab_pin.sym} 750 -480 2 0 {name=l60 lab=VDD}
C {lab_wire.sym} 870 -520 0 0 {name=l61 lab=MRSRC}
C {capa.sym} 870 -490 0 0 {name=Cwmrsrc m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 870 -460 0 0 {name=l62 lab=VSS}
C {lab_wire.sym} 810 -450 0 0 {name=l57 lab=RP}
C {capa.sym} 810 -420 0 0 {name=Cwrp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 810 -390 0 0 {name=l21 lab=VSS}
C {asap7/pfet.sym} 730 -380 2 1 {name=Nrup model=pmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 710 -380 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 750 -380 2 0 {name=l23 lab=VDD}
T {half of Nupon, held on} 770 -340 0 0 0.18 0.18 {}
C {lab_wire.sym} 850 -150 0 0 {name=l58 lab=X}
C {capa.sym} 850 -120 0 0 {name=Cx m=1 value="\{10p*cspread\}"}
T {dominant pole, keeps the replica loop well clear of the NG pole} 870 -60 0 0 0.18 0.18 {}
C {capa.sym} 950 -120 0 0 {name=Cwx m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 950 -90 0 0 {name=l24 lab=VSS}
C {asap7/nfet.sym} 730 0 0 0 {name=Nrdn model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 710 0 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 750 0 2 0 {name=l26 lab=VSS}
T {half of Ndnon, held on} 565 -40 0 0 0.18 0.18 {}
C {lab_wire.sym} 810 60 0 0 {name=l59 lab=RN}
C {capa.sym} 810 90 0 0 {name=Cwrn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 810 120 0 0 {name=l27 lab=VSS}
C {asap7/nfet.sym} 730 200 0 0 {name=Nrsnk model=nmos_lvt l=600n nfin=8 nf=32 m=1}
C {lab_pin.sym} 750 200 2 0 {name=l28 lab=VSS}
T {half-scale copy of Nsnk, its offset moves the sink most} 770 240 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 980 -520 2 1 {name=Nbiasp model=pmos_lvt l=300n nfin=8 nf=8 m=1}
C {lab_pin.sym} 1000 -520 2 0 {name=l29 lab=VDD}
T {10 uA into the NB diode} 1020 -470 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 980 200 0 0 {name=Nbias model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 1000 200 2 0 {name=l30 lab=VSS}
T {NMOS tail reference} 1020 240 0 0 0.18 0.18 {}
