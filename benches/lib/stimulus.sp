* bench-side drivers and the reference current feed

* Clock and data driver: an ideal edge through two inverters of kit devices gives
* the block a real source impedance and a real edge.
.subckt bench_drv IN OUT VDD VSS
Nn1 MID IN VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
Np1 MID IN VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=1
Nn2 OUT MID VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
Np2 OUT MID VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=1
cw MID VSS {0.15f*wire*cspread}
.ends bench_drv

* IREF as the SoC's bandgap current, a bandgap voltage across a resistor of the
* filter's kind, so it scales with 1/rspread; fed through a PMOS mirror.
.subckt bench_iref OUT VDD VSS
iref DIODE VSS {10u/rspread}
Npd DIODE DIODE VDD VDD pmos_lvt l=100n nfin=8 nf=1 m=1
Npo OUT DIODE VDD VDD pmos_lvt l=100n nfin=8 nf=1 m=1
.ends bench_iref
