v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring V-to-I: the master diode VBM carries a filtered fixed part, a part that rises with VDD, and the difference of two degenerated converters} -300 -460 0 0 0.35 0.35 {}
T {The CTR DAC copies VBM, so all three parts scale with CTR; the DAC adds a small unscaled part. The VDD part (R3) lowers the gain where the switches are strong (ff, high VDD).} -300 -420 0 0 0.2 0.2 {}
N -300 -300 20 -300 {lab=VDD}
N 20 -300 220 -300 {lab=VDD}
N 220 -300 420 -300 {lab=VDD}
N 420 -300 620 -300 {lab=VDD}
N 620 -300 820 -300 {lab=VDD}
N 820 -300 1220 -300 {lab=VDD}
N 20 -300 20 -230 {lab=VDD}
N 220 -300 220 -230 {lab=VDD}
N 420 -300 420 -230 {lab=VDD}
N 620 -300 620 -230 {lab=VDD}
N 820 -300 820 -260 {lab=VDD}
N 1220 -300 1220 -130 {lab=VDD}
N -300 300 1020 300 {lab=VSS}
N 1020 300 1220 300 {lab=VSS}
N 1020 230 1020 300 {lab=VSS}
N 1220 230 1220 300 {lab=VSS}
N -300 -150 -40 -150 {lab=IRING}
N -40 -150 20 -150 {lab=IRING}
N 20 -170 20 -150 {lab=IRING}
N -40 -200 -40 -150 {lab=IRING}
N -40 -200 -20 -200 {lab=IRING}
N 20 -150 60 -150 {lab=IRING}
N 120 -150 160 -150 {lab=FX}
N 120 -150 120 -20 {lab=FX}
N 120 -20 120 80 {lab=FX}
N 160 -150 160 -130 {lab=FX}
N 60 -150 60 -20 {lab=IRING}
N 60 -20 60 80 {lab=IRING}
N 90 -20 90 10 {lab=VSS}
N 90 80 90 50 {lab=VDD}
N 160 -150 160 -200 {lab=FX}
N 160 -200 180 -200 {lab=FX}
N 220 -170 220 100 {lab=VBM}
N 420 -170 420 -150 {lab=DN}
N 420 -150 420 -130 {lab=DN}
N 420 -150 360 -150 {lab=DN}
N 360 -150 360 -200 {lab=DN}
N 360 -200 380 -200 {lab=DN}
N 420 -150 480 -150 {lab=DN}
N 480 -150 540 -150 {lab=DN}
N 540 -150 540 -200 {lab=DN}
N 540 -200 580 -200 {lab=DN}
N 420 -70 480 -70 {lab=SN}
N 620 -170 620 100 {lab=VBM}
N -300 -100 340 -100 {lab=VCTRL}
N 340 -100 380 -100 {lab=VCTRL}
N 340 -100 340 -270 {lab=VCTRL}
N 340 -270 740 -270 {lab=VCTRL}
N 740 -270 740 -170 {lab=VCTRL}
N 740 -170 780 -170 {lab=VCTRL}
N 820 -200 880 -200 {lab=SP}
N 820 -140 820 -125 {lab=DP}
N 820 -125 820 -110 {lab=DP}
N 820 -125 880 -125 {lab=DP}
N 820 -125 760 -125 {lab=DP}
N 760 -125 760 -80 {lab=DP}
N 760 -80 780 -80 {lab=DP}
N 760 -80 760 200 {lab=DP}
N 760 200 980 200 {lab=DP}
N 1020 170 1020 100 {lab=VBM}
N 220 100 620 100 {lab=VBM}
N 620 100 1020 100 {lab=VBM}
N 1020 100 1220 100 {lab=VBM}
N 1220 100 1600 100 {lab=VBM}
N 1220 -70 1220 100 {lab=VBM}
N 1220 170 1220 140 {lab=VBM}
N 1220 140 1220 100 {lab=VBM}
N 1220 140 1160 140 {lab=VBM}
N 1160 140 1160 200 {lab=VBM}
N 1160 200 1180 200 {lab=VBM}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} -300 -150 2 0 {name=p2 lab=IRING}
C {ipin.sym} -300 150 0 0 {name=p6 lab=PRESET}
C {ipin.sym} -300 200 0 0 {name=p7 lab=PRESETB}
C {opin.sym} 1600 100 0 0 {name=p3 lab=VBM}
C {iopin.sym} -300 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -300 300 2 0 {name=p5 lab=VSS}
C {asap7/pfet.sym} 0 -200 2 1 {name=N1 model=pmos_lvt l=160n nfin=4 nf=1 m=4}
C {lab_pin.sym} 20 -200 2 0 {name=l1 lab=VDD}
T {16 fins, 160n: low gm/I, so N2 adds little noise} -260 -250 0 0 0.18 0.18 {}
C {res.sym} 90 -150 1 0 {name=R4 value=\{1.65meg*rspread\} m=1}
T {R4 C5: 6.6 us, filters the bias generator's noise; 4 pF, so the IRING sink charges C5 within the start-up time} 170 -110 0 0 0.18 0.18 {}
C {capa.sym} 160 -100 0 0 {name=C5 value=\{4p*cspread\} m=1}
C {lab_pin.sym} 160 -70 0 0 {name=l18 lab=VDD}
C {asap7/nfet.sym} 90 -40 1 0 {name=N10 model=nmos_lvt l=20n nfin=4 nf=1 m=4}
C {lab_pin.sym} 90 -60 0 0 {name=l19 lab=PRESET}
C {lab_pin.sym} 90 10 0 0 {name=l20 lab=VSS}
C {asap7/pfet.sym} 90 100 3 0 {name=N11 model=pmos_lvt l=20n nfin=4 nf=1 m=4}
C {lab_pin.sym} 90 120 0 0 {name=l21 lab=PRESETB}
C {lab_pin.sym} 90 50 0 0 {name=l22 lab=VDD}
T {bypasses R4 while PRESET is on: 16 fins each, about 1 kohm, so C5 settles on N1 within the start-up time} -260 40 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 200 -200 2 1 {name=N2 model=pmos_lvt l=160n nfin=4 nf=1 m=48}
C {lab_pin.sym} 220 -200 2 0 {name=l2 lab=VDD}
T {fixed part, 12 x IRING (192 fins): the chain carries four times the first current, for the bias noise} 240 -250 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 400 -200 2 1 {name=N4 model=pmos_lvt l=40n nfin=4 nf=1 m=8}
C {lab_pin.sym} 420 -200 2 0 {name=l3 lab=VDD}
T {diode of the rising half} 440 -250 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 400 -100 0 0 {name=N3 model=nmos_lvt l=40n nfin=4 nf=1 m=64}
C {lab_pin.sym} 420 -100 2 0 {name=l4 lab=VSS}
T {256 fins: low Vgs leaves R1 most of the swing} 250 -60 0 0 0.18 0.18 {}
C {res.sym} 420 -40 0 0 {name=R1 value=\{4.75k*rspread\} m=1}
C {lab_pin.sym} 420 -10 0 0 {name=l5 lab=VSS}
T {sets the gain with R2, tracks IREF; 4.75k (19k at the first current) restores the gain that the unscaled part of the DAC takes} 300 10 0 0 0.18 0.18 {}
C {capa.sym} 480 -120 0 0 {name=C2 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 480 -90 0 0 {name=l6 lab=VSS}
C {capa.sym} 480 -40 0 0 {name=C1 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 480 -10 0 0 {name=l7 lab=VSS}
C {asap7/pfet.sym} 600 -200 2 1 {name=N5 model=pmos_lvt l=40n nfin=4 nf=1 m=8}
C {lab_pin.sym} 620 -200 2 0 {name=l8 lab=VDD}
T {adds the rising half to VBM} 640 -250 0 0 0.18 0.18 {}
C {res.sym} 820 -230 0 0 {name=R2 value=\{4.75k*rspread\} m=1}
T {sets the gain with R1, tracks IREF} 860 -270 0 0 0.18 0.18 {}
C {asap7/pfet.sym} 800 -170 2 1 {name=N6 model=pmos_lvt l=40n nfin=4 nf=1 m=128}
C {lab_pin.sym} 820 -170 2 0 {name=l9 lab=VDD}
T {512 fins: keeps the falling half alive at VCTRL 0.42 V, ss and -40 C} 900 -180 0 0 0.18 0.18 {}
C {capa.sym} 880 -170 0 0 {name=C3 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 880 -140 0 0 {name=l10 lab=VSS}
C {asap7/nfet.sym} 800 -80 0 0 {name=N7 model=nmos_lvt l=40n nfin=4 nf=1 m=8}
C {lab_pin.sym} 820 -80 2 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 -50 0 0 {name=l12 lab=VSS}
T {diode of the falling half} 840 -60 0 0 0.18 0.18 {}
C {capa.sym} 880 -95 0 0 {name=C4 value=\{0.15f*wire*cspread\} m=1}
C {lab_pin.sym} 880 -65 0 0 {name=l13 lab=VSS}
C {asap7/nfet.sym} 1000 200 0 0 {name=N8 model=nmos_lvt l=40n nfin=4 nf=1 m=8}
C {lab_pin.sym} 1020 200 2 0 {name=l14 lab=VSS}
T {takes the falling half from VBM} 900 240 0 0 0.18 0.18 {}
C {res.sym} 1220 -100 0 0 {name=R3 value=\{2.05k*rspread\} m=1}
T {VDD part: about 150 uA at tt} 1240 -160 0 0 0.18 0.18 {}
C {asap7/nfet.sym} 1200 200 0 0 {name=N9 model=nmos_lvt l=1u nfin=4 nf=1 m=272}
C {lab_pin.sym} 1220 200 2 0 {name=l15 lab=VSS}
T {1088 fins, 1u: same density as the DAC legs, long for low gm/I; 448 LSB at mid-scale give 1.65 x VBM} 1100 250 0 0 0.18 0.18 {}
