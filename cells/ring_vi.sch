v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring V-to-I: the static master VBS carries a fixed part and a part that rises with VDD; two degenerated converters feed the fine diodes VFP and VFN} -300 -460 0 0 0.35 0.35 {}
T {The CTR DAC scales VBS (through its filter) and both fine diodes (at once) by the same code. The VDD part (R3) lowers the gain where the switches are strong (ff, high VDD).} -300 -420 0 0 0.2 0.2 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 220 -300 {lab=VDD}
N 220 -300 420 -300 {lab=VDD}
N 420 -300 820 -300 {lab=VDD}
N 820 -300 1220 -300 {lab=VDD}
N 20 -300 20 -230 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 420 -300 420 -230 {lab=VDD}
N 820 -300 820 -260 {lab=VDD}
N 1220 -300 1220 -130 {lab=VDD}
N -300 300 1220 300 {lab=VSS}
N 1220 230 1220 300 {lab=VSS}
N -300 -150 -40 -150 {lab=IRING}
N -40 -150 20 -150 {lab=IRING}
N 20 -170 20 -150 {lab=IRING}
N -40 -200 -40 -150 {lab=IRING}
N -40 -200 -20 -200 {lab=IRING}
N 20 -150 160 -150 {lab=IRING}
N 160 -150 160 -200 {lab=IRING}
N 160 -200 180 -200 {lab=IRING}
N 220 -170 220 100 {lab=VBS}
N 420 -170 420 -150 {lab=VFP}
N 420 -150 420 -130 {lab=VFP}
N 420 -150 360 -150 {lab=VFP}
N 360 -150 360 -200 {lab=VFP}
N 360 -200 380 -200 {lab=VFP}
N 420 -150 480 -150 {lab=VFP}
N 480 -150 540 -150 {lab=VFP}
N 420 -70 480 -70 {lab=SN}
N -300 -100 340 -100 {lab=VCTRL}
N 340 -100 380 -100 {lab=VCTRL}
N 340 -100 340 -270 {lab=VCTRL}
N 340 -270 740 -270 {lab=VCTRL}
N 740 -270 740 -170 {lab=VCTRL}
N 740 -170 780 -170 {lab=VCTRL}
N 820 -200 880 -200 {lab=SP}
N 820 -140 820 -125 {lab=VFN}
N 820 -125 820 -110 {lab=VFN}
N 820 -125 880 -125 {lab=VFN}
N 820 -125 760 -125 {lab=VFN}
N 760 -125 760 -80 {lab=VFN}
N 760 -80 780 -80 {lab=VFN}
N 760 -80 760 -20 {lab=VFN}
N 220 100 1220 100 {lab=VBS}
N 1220 100 1600 100 {lab=VBS}
N 1220 -70 1220 100 {lab=VBS}
N 1220 170 1220 140 {lab=VBS}
N 1220 140 1220 100 {lab=VBS}
N 1220 140 1160 140 {lab=VBS}
N 1160 140 1160 200 {lab=VBS}
N 1160 200 1180 200 {lab=VBS}
N 1300 100 1300 130 {lab=VBS}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -300 -150 2 0 {name=p2 lab=IRING}
C {opin.sym} 1600 100 0 0 {name=p3 lab=VBS}
C {opin.sym} 1600 -200 0 0 {name=p6 lab=VFP}
C {opin.sym} 1600 -100 0 0 {name=p7 lab=VFN}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 300 2 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -200 2 1 {name=N1 model=pmos_lvt l=160n nfin=4 nf=1 m=4}
C {lab_pin.sym} 20 -200 2 0 {name=l1 lab=VDD}
T {16 fins, 160n: low gm/I, so N2 adds little noise} -260 -250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 200 -200 2 1 {name=N2 model=pmos_lvt l=160n nfin=4 nf=1 m=48}
C {lab_pin.sym} 220 -200 2 0 {name=l2 lab=VDD}
T {fixed part, 12 x IRING (192 fins); its noise and IREF's are taken out by the DAC's one filter, so its gate needs none} 240 -250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 400 -200 2 1 {name=N4 model=pmos_lvt l=320n nfin=1 nf=1 m=272}
C {lab_pin.sym} 420 -200 2 0 {name=l3 lab=VDD}
T {diode of the rising half: 272 fins at 320n, the W/L of the former 32 fins at 40n, so the same VSG; the DAC's PMOS legs are 1 fin an LSB} 440 -250 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 400 -100 0 0 {name=N3 model=nmos_lvt l=40n nfin=4 nf=1 m=64}
C {lab_pin.sym} 420 -100 2 0 {name=l4 lab=VSS}
T {256 fins: low Vgs leaves R1 most of the swing} 250 -60 0 0 0.18 0.18 {}
C {res.sym} 420 -40 0 0 {name=R1 value=\{5.1k*rspread\} m=1}
C {lab_pin.sym} 420 -10 0 0 {name=l5 lab=VSS}
T {sets the gain with R2, tracks IREF; 5.1k holds Kvco/f at its former value now that the fine legs copy at 320n} 300 10 0 0 0.18 0.18 {}
C {capa.sym} 480 -120 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 480 -90 0 0 {name=l6 lab=VSS}
C {capa.sym} 480 -40 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 480 -10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 540 -150 2 0 {name=l8 lab=VFP}
C {res.sym} 820 -230 0 0 {name=R2 value=\{5.1k*rspread\} m=1}
T {sets the gain with R1, tracks IREF} 860 -270 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 800 -170 2 1 {name=N6 model=pmos_lvt l=40n nfin=4 nf=1 m=128}
C {lab_pin.sym} 820 -170 2 0 {name=l9 lab=VDD}
T {512 fins: keeps the falling half alive at VCTRL 0.42 V, ss and -40 C} 900 -180 0 0 0.18 0.18 {}
C {capa.sym} 880 -170 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 880 -140 0 0 {name=l10 lab=VSS}
C {asap7/nfet.sym} 800 -80 0 0 {name=N7 model=nmos_lvt l=320n nfin=1 nf=1 m=272}
C {lab_pin.sym} 820 -80 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -50 0 0 {name=l12 lab=VSS}
T {diode of the falling half: 272 fins at 320n like N4; the DAC's NMOS legs are 1 fin an LSB} 840 -60 0 0 0.18 0.18 {}
C {capa.sym} 880 -95 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 880 -65 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 760 -20 2 0 {name=l14 lab=VFN}
C {res.sym} 1220 -100 0 0 {name=R3 value=\{2.05k*rspread\} m=1}
T {VDD part: about 150 uA at tt} 1240 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N9 model=nmos_lvt l=1u nfin=4 nf=1 m=272}
C {lab_pin.sym} 1220 200 2 0 {name=l15 lab=VSS}
T {static master, 1088 fins at 1u: the static DAC's legs are 1 fin an LSB of the same length, so 448 LSB give 0.41 x VBS} 1100 250 0 0 0.18 0.18 {}
C {capa.sym} 1300 160 0 0 {name=C5 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l16 lab=VSS}
