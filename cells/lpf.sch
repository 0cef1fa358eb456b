v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter: 11 k and 42 p set the zero near fc/8, 1.3 p the shunt pole near 4 fc} -120 -190 0 0 0.3 0.3 {}
N 0 -60 0 -30 {lab=VCTRL}
N 0 -60 160 -60 {lab=VCTRL}
N 160 -60 160 -30 {lab=VCTRL}
N 0 30 0 60 {lab=VC1}
N 0 120 0 150 {lab=VSS}
N 160 30 160 150 {lab=VSS}
N 0 150 160 150 {lab=VSS}
N 0 45 -60 45 {lab=VC1}
N -60 45 -60 60 {lab=VC1}
N -60 120 -60 150 {lab=VSS}
N -60 150 0 150 {lab=VSS}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=VC1}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VSS}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 150 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 45 0 0 {name=l3 lab=VC1}
C {res.sym} 0 0 0 0 {name=R1 value="\{11k*rspread\}" m=1 footprint=1206 device=resistor
comment="zero resistor, Icp R Kvco / N sets the crossover"}
C {capa.sym} 0 90 0 0 {name=C1 value="\{42p*cspread\}" m=1 footprint=1206 device=capacitor
comment="integrating capacitor, zero at 1/(2 pi R C1) = 0.34 MHz"}
C {capa.sym} 160 0 0 0 {name=C2 value="\{1.3p*cspread\}" m=1 footprint=1206 device=capacitor
comment="ripple capacitor, shunt pole near 4 fc"}
C {capa.sym} -60 90 0 0 {name=CW1 value="\{0.15f*wire*cspread\}" m=1 footprint=1206 device=capacitor
comment="wire load of VC1"}
