v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring tap: two inverters in cascade from a ring node to the combiner} -200 -320 0 0 0.35 0.35 {}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 140 -200 {lab=VDD}
N 140 -200 720 -200 {lab=VDD}
N 720 -200 840 -200 {lab=VDD}
N 20 -200 20 -110 {lab=VDD}
N 140 -200 140 -80 {lab=VDD}
N 20 -80 140 -80 {lab=VDD}
N 720 -200 720 -110 {lab=VDD}
N 840 -200 840 -80 {lab=VDD}
N 720 -80 840 -80 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 140 200 {lab=VSS}
N 140 200 540 200 {lab=VSS}
N 540 200 720 200 {lab=VSS}
N 720 200 840 200 {lab=VSS}
N 20 110 20 200 {lab=VSS}
N 140 80 140 200 {lab=VSS}
N 20 80 140 80 {lab=VSS}
N 540 60 540 200 {lab=VSS}
N 720 110 720 200 {lab=VSS}
N 840 80 840 200 {lab=VSS}
N 720 80 840 80 {lab=VSS}
N -200 0 -60 0 {lab=IN}
N -60 -80 -60 0 {lab=IN}
N -60 0 -60 80 {lab=IN}
N -60 -80 -20 -80 {lab=IN}
N -60 80 -20 80 {lab=IN}
N 20 -50 20 0 {lab=MID}
N 20 0 20 50 {lab=MID}
N 20 0 300 0 {lab=MID}
N 300 0 540 0 {lab=MID}
N 540 0 640 0 {lab=MID}
N 640 -80 640 0 {lab=MID}
N 640 0 640 80 {lab=MID}
N 640 -80 680 -80 {lab=MID}
N 640 80 680 80 {lab=MID}
N 720 -50 720 0 {lab=OUT}
N 720 0 720 50 {lab=OUT}
N 720 0 960 0 {lab=OUT}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 960 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -200 2 0 {name=p3 lab=VDD}
C {iopin.sym} -200 200 2 0 {name=p4 lab=VSS}
C {asap7/pfet.sym} 0 -80 2 1 {name=N1 model=pmos_lvt l=20n nfin=4 nf=1 m=50}
T {200 fins, threshold matching on the slow ring edge} 160 -120 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 0 80 0 0 {name=N2 model=nmos_lvt l=20n nfin=4 nf=1 m=50}
T {200 fins, threshold matching on the slow ring edge} 160 100 0 0 0.18 0.18 {}
C {lab_wire.sym} 300 0 0 0 {name=l1 lab=MID}
C {capa.sym} 540 30 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {asap7/pfet.sym} 700 -80 2 1 {name=N3 model=pmos_lvt l=20n nfin=4 nf=1 m=8}
T {drives two NAND2 inputs and 1 fF} 860 -120 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 700 80 0 0 {name=N4 model=nmos_lvt l=20n nfin=4 nf=1 m=8}
T {drives two NAND2 inputs and 1 fF} 860 100 0 0 0.18 0.18 {}
