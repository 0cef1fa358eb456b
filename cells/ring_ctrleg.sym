v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=B dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBS dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=VFP dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=VFN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=SUM dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VBM dir=out}
B 5 77.5 37.5 82.5 42.5 {name=DUMP dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {B} -55 -66 0 0 0.15 0.15 {}
T {VBS} -55 -26 0 0 0.15 0.15 {}
T {VFP} -55 14 0 0 0.15 0.15 {}
T {VFN} -55 54 0 0 0.15 0.15 {}
T {SUM} 25 -46 0 0 0.15 0.15 {}
T {VBM} 25 -6 0 0 0.15 0.15 {}
T {DUMP} 20 34 0 0 0.15 0.15 {}
T {VDD} 5 -78 0 0 0.15 0.15 {}
T {VSS} 5 66 0 0 0.15 0.15 {}
T {@symname} -50 -110 0 0 0.2 0.2 {}
T {@name weight=@weight} -50 85 0 0 0.2 0.2 {}
