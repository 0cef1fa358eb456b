v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 0 0 0 {name=p1 lab=VMID}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p3 lab=VSS}
C {asap7/pfet.sym} 0 -60 0 0 {name=Nup model=pmos_lvt l=40n nfin=5 nf=1 m=6}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=VMID}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=VMID}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=VDD}
C {asap7/nfet.sym} 0 60 0 0 {name=Ndown model=nmos_lvt l=40n nfin=4 nf=1 m=6}
C {lab_pin.sym} 20 30 0 0 {name=l5 lab=VMID}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=VMID}
C {lab_pin.sym} 20 90 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=l8 lab=VSS}
T {30 PMOS fins against 24 NMOS fins put VMID near VDD/2 at tt} 80 -70 0 0 0.25 0.25 {}
T {About 80 uA in the stack gives 0.42 kohm at VMID (0.64 kohm at ss)} 80 50 0 0 0.25 0.25 {}
