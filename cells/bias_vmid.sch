v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VMID preset: a PMOS diode over an NMOS diode across the supply} -200 -320 0 0 0.35 0.35 {}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 140 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 140 -200 140 -80 {lab=VDD}
N 20 -80 140 -80 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 140 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 140 80 140 200 {lab=VSS}
N 20 80 140 80 {lab=VSS}
N -60 -80 -20 -80 {lab=VMID}
N -60 -80 -60 0 {lab=VMID}
N -60 0 -60 80 {lab=VMID}
N -60 80 -20 80 {lab=VMID}
N -60 0 20 0 {lab=VMID}
N 20 -50 20 0 {lab=VMID}
N 20 0 20 50 {lab=VMID}
N 20 0 520 0 {lab=VMID}
C {opin.sym} 520 0 0 0 {name=p1 lab=VMID}
C {iopin.sym} -200 -200 2 0 {name=p2 lab=VDD}
C {iopin.sym} -200 200 2 0 {name=p3 lab=VSS}
C {asap7/pfet.sym} 0 -80 2 1 {name=Nup model=pmos_lvt l=40n nfin=5 nf=1 m=6}
T {30 PMOS fins against 24 NMOS fins put VMID near VDD/2 at tt} 160 -120 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 80 0 0 {name=Ndown model=nmos_lvt l=40n nfin=4 nf=1 m=6}
T {About 80 uA in the stack gives 0.42 kohm at VMID (0.64 kohm at ss)} 160 100 0 0 0.18 0.18 {}
