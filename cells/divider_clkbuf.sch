v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock phase driver} -400 -120 0 0 0.4 0.4 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A}
C {opin.sym} -400 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {4 fins: 16 TG gates with sharp edges} 30 40 0 0 0.2 0.2 {}
C {asap7/pfet.sym} 200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4 nf=1 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {matched} 230 40 0 0 0.2 0.2 {}
