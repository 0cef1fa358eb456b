v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IPUMP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=VCTRL}
C {opin.sym} -300 80 0 0 {name=p3 lab=NG}
C {opin.sym} -300 120 0 0 {name=p4 lab=NB}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {asap7/pfet.sym} 100 0 0 0 {name=Nrsrc model=pmos_lvt l=300n nfin=8 nf=16 m=1}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=RP}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IPUMP}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {half-scale copy of Nsrc} 160 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 520 0 0 0 {name=Nrup model=pmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=RP}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=VDD}
T {half of Nupon, held on} 580 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 940 0 0 0 {name=Nrdn model=nmos_lvt l=20n nfin=4 nf=2 m=1}
C {lab_pin.sym} 960 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 960 30 0 0 {name=l11 lab=RN}
C {lab_pin.sym} 960 0 0 0 {name=l12 lab=VSS}
T {half of Ndnon, held on} 1000 30 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 1360 0 0 0 {name=Nrsnk model=nmos_lvt l=300n nfin=8 nf=16 m=1}
C {lab_pin.sym} 1380 -30 0 0 {name=l13 lab=RN}
C {lab_pin.sym} 1340 0 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 1380 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l16 lab=VSS}
T {half-scale copy of Nsnk} 1420 30 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 140 0 0 {name=Nbase model=pmos_lvt l=300n nfin=8 nf=4 m=1}
C {lab_pin.sym} 120 110 0 0 {name=l17 lab=NG}
C {lab_pin.sym} 80 140 0 0 {name=l18 lab=IPUMP}
C {lab_pin.sym} 120 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 120 140 0 0 {name=l20 lab=VDD}
T {5 uA sets Nsnk at 40 uA when the loop is balanced} 160 170 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 140 0 0 {name=Ndiode model=nmos_lvt l=300n nfin=8 nf=4 m=1}
C {lab_pin.sym} 540 110 0 0 {name=l21 lab=NG}
C {lab_pin.sym} 500 140 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 540 170 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 540 140 0 0 {name=l24 lab=VSS}
T {32 fins at 5 uA, same density as Nsnk} 580 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 140 0 0 {name=Nptail model=pmos_lvt l=300n nfin=8 nf=16 m=1}
C {lab_pin.sym} 960 110 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 920 140 0 0 {name=l26 lab=IPUMP}
C {lab_pin.sym} 960 170 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 140 0 0 {name=l28 lab=VDD}
T {20 uA tail} 1000 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 140 0 0 {name=Npa model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 1380 110 0 0 {name=l29 lab=NG}
C {lab_pin.sym} 1340 140 0 0 {name=l30 lab=VSLOW}
C {lab_pin.sym} 1380 170 0 0 {name=l31 lab=TP}
C {lab_pin.sym} 1380 140 0 0 {name=l32 lab=VDD}
T {PMOS pair covers the lower VCTRL range} 1420 170 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 280 0 0 {name=Npb model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 120 250 0 0 {name=l33 lab=PM}
C {lab_pin.sym} 80 280 0 0 {name=l34 lab=X}
C {lab_pin.sym} 120 310 0 0 {name=l35 lab=TP}
C {lab_pin.sym} 120 280 0 0 {name=l36 lab=VDD}
T {matches Npa} 160 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 280 0 0 {name=Npmirror model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 540 250 0 0 {name=l37 lab=PM}
C {lab_pin.sym} 500 280 0 0 {name=l38 lab=PM}
C {lab_pin.sym} 540 310 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 540 280 0 0 {name=l40 lab=VSS}
T {folds Npb and Nna onto NG} 580 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 940 280 0 0 {name=Npfold model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 960 250 0 0 {name=l41 lab=NG}
C {lab_pin.sym} 920 280 0 0 {name=l42 lab=PM}
C {lab_pin.sym} 960 310 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 960 280 0 0 {name=l44 lab=VSS}
T {matches Npmirror} 1000 310 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 280 0 0 {name=Nbiasp model=pmos_lvt l=300n nfin=8 nf=8 m=1}
C {lab_pin.sym} 1380 250 0 0 {name=l45 lab=NB}
C {lab_pin.sym} 1340 280 0 0 {name=l46 lab=IPUMP}
C {lab_pin.sym} 1380 310 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 1380 280 0 0 {name=l48 lab=VDD}
T {10 uA into the NB diode} 1420 310 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 100 420 0 0 {name=Nbias model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 120 390 0 0 {name=l49 lab=NB}
C {lab_pin.sym} 80 420 0 0 {name=l50 lab=NB}
C {lab_pin.sym} 120 450 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 120 420 0 0 {name=l52 lab=VSS}
T {NMOS tail reference} 160 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 420 0 0 {name=Nntail model=nmos_lvt l=40n nfin=8 nf=8 m=1}
C {lab_pin.sym} 540 390 0 0 {name=l53 lab=TN}
C {lab_pin.sym} 500 420 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 540 450 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 540 420 0 0 {name=l56 lab=VSS}
T {20 uA tail} 580 450 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 940 420 0 0 {name=Nna model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 960 390 0 0 {name=l57 lab=NA}
C {lab_pin.sym} 920 420 0 0 {name=l58 lab=VSLOW}
C {lab_pin.sym} 960 450 0 0 {name=l59 lab=TN}
C {lab_pin.sym} 960 420 0 0 {name=l60 lab=VSS}
T {NMOS pair covers the upper VCTRL range} 1000 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 420 0 0 {name=Namirror model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 1380 390 0 0 {name=l61 lab=NA}
C {lab_pin.sym} 1340 420 0 0 {name=l62 lab=NA}
C {lab_pin.sym} 1380 450 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1380 420 0 0 {name=l64 lab=VDD}
T {keeps Nna out of triode, NG sits too low for its drain} 1420 450 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 100 560 0 0 {name=Nafold model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 120 530 0 0 {name=l65 lab=PM}
C {lab_pin.sym} 80 560 0 0 {name=l66 lab=NA}
C {lab_pin.sym} 120 590 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 120 560 0 0 {name=l68 lab=VDD}
T {pulls Nna current from NG through Npfold} 160 590 0 0 0.2 0.2 {}
C {asap7/nfet.sym} 520 560 0 0 {name=Nnb model=nmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 540 530 0 0 {name=l69 lab=NM}
C {lab_pin.sym} 500 560 0 0 {name=l70 lab=X}
C {lab_pin.sym} 540 590 0 0 {name=l71 lab=TN}
C {lab_pin.sym} 540 560 0 0 {name=l72 lab=VSS}
T {matches Nna} 580 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 940 560 0 0 {name=Nnmirror model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 960 530 0 0 {name=l73 lab=NM}
C {lab_pin.sym} 920 560 0 0 {name=l74 lab=NM}
C {lab_pin.sym} 960 590 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 960 560 0 0 {name=l76 lab=VDD}
T {folds Nnb onto NG} 1000 590 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 1360 560 0 0 {name=Nnfold model=pmos_lvt l=40n nfin=8 nf=4 m=1}
C {lab_pin.sym} 1380 530 0 0 {name=l77 lab=NG}
C {lab_pin.sym} 1340 560 0 0 {name=l78 lab=NM}
C {lab_pin.sym} 1380 590 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1380 560 0 0 {name=l80 lab=VDD}
T {matches Nnmirror} 1420 590 0 0 0.2 0.2 {}
C {capa.sym} 100 760 0 0 {name=Cx m=1 value="\{10p*cspread\}"}
C {lab_pin.sym} 100 730 0 0 {name=l81 lab=X}
C {lab_pin.sym} 100 790 0 0 {name=l82 lab=VSS}
T {dominant pole, keeps the replica loop well clear of the NG pole} 120 800 0 0 0.2 0.2 {}
C {res.sym} 400 760 0 0 {name=Rslow m=1 value="\{1meg*rspread\}"}
C {lab_pin.sym} 400 730 0 0 {name=l83 lab=VCTRL}
C {lab_pin.sym} 400 790 0 0 {name=l84 lab=VSLOW}
T {100 ns, so the pairs ignore the ripple of each pulse} 420 800 0 0 0.2 0.2 {}
C {capa.sym} 700 760 0 0 {name=Cslow m=1 value="\{0.1p*cspread\}"}
C {lab_pin.sym} 700 730 0 0 {name=l85 lab=VSLOW}
C {lab_pin.sym} 700 790 0 0 {name=l86 lab=VSS}
T {small, because it loads VCTRL through Rslow} 720 800 0 0 0.2 0.2 {}
C {capa.sym} 1000 760 0 0 {name=Cwrp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1000 730 0 0 {name=l87 lab=RP}
C {lab_pin.sym} 1000 790 0 0 {name=l88 lab=VSS}
C {capa.sym} 1300 760 0 0 {name=Cwrn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1300 730 0 0 {name=l89 lab=RN}
C {lab_pin.sym} 1300 790 0 0 {name=l90 lab=VSS}
C {capa.sym} 100 880 0 0 {name=Cwtp m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 100 850 0 0 {name=l91 lab=TP}
C {lab_pin.sym} 100 910 0 0 {name=l92 lab=VSS}
C {capa.sym} 400 880 0 0 {name=Cwtn m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 400 850 0 0 {name=l93 lab=TN}
C {lab_pin.sym} 400 910 0 0 {name=l94 lab=VSS}
C {capa.sym} 700 880 0 0 {name=Cwx m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 700 850 0 0 {name=l95 lab=X}
C {lab_pin.sym} 700 910 0 0 {name=l96 lab=VSS}
C {capa.sym} 1000 880 0 0 {name=Cwpm m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1000 850 0 0 {name=l97 lab=PM}
C {lab_pin.sym} 1000 910 0 0 {name=l98 lab=VSS}
C {capa.sym} 1300 880 0 0 {name=Cwnm m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 1300 850 0 0 {name=l99 lab=NM}
C {lab_pin.sym} 1300 910 0 0 {name=l100 lab=VSS}
C {capa.sym} 100 1000 0 0 {name=Cwna m=1 value="\{0.15f*wire*cspread\}"}
C {lab_pin.sym} 100 970 0 0 {name=l101 lab=NA}
C {lab_pin.sym} 100 1030 0 0 {name=l102 lab=VSS}
