v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage of the combiner, shared by every edge} -200 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VSS}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=4 nf=3 m=1
comment="12 fins, drives the output buffer input"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {asap7/pfet.sym} 160 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4 nf=4 m=1
comment="16 fins, CKC rising edge, shared by every path"}
C {lab_pin.sym} 180 -30 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 180 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
