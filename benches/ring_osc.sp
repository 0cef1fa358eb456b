ring oscillator, one band with VCTRL stepped through three levels
.include header.spice
.include cells.spice
.include blocks/ring.sp

* combiner NAND2 input, kit device gates
.subckt ring_load IN VDD VSS
N1 OUT IN VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=2
N2 OUT IN VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=2
C1 IN VSS {1f*cspread}
C2 OUT VSS {0.15f*wire*cspread}
.ends

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd bref {20u/rspread}
Nref bref bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Nsink iring bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Cref bref 0 {100f*cspread}
Vctrl vsrc 0 pwl(0 @V1@ @T1@ @V1@ {@T1@+0.2n} @V2@ @T2@ @V2@ {@T2@+0.2n} @V3@)

* VCTRL through the filter's shunt capacitor, so the ring sees no source corner
Rctrl vsrc vctrl {200*rspread}
Cctrl vctrl 0 {1.3p*cspread}

* band code through driver resistance
Vb0 bs0 0 {@B0@*vdd}
Rb0 bs0 b0 {1k*rspread}
Vb1 bs1 0 {@B1@*vdd}
Rb1 bs1 b1 {1k*rspread}
Vb2 bs2 0 {@B2@*vdd}
Rb2 bs2 b2 {1k*rspread}
Vb3 bs3 0 {@B3@*vdd}
Rb3 bs3 b3 {1k*rspread}
Vb4 bs4 0 {@B4@*vdd}
Rb4 bs4 b4 {1k*rspread}

Xring vctrl iring b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckdiv vdd 0 ring
Xl0 t0 vdd 0 ring_load
Xl1 t1 vdd 0 ring_load
Xl2 t2 vdd 0 ring_load
Xl3 t3 vdd 0 ring_load
Xl4 t4 vdd 0 ring_load
Xl5 t5 vdd 0 ring_load
Xl6 t6 vdd 0 ring_load
Xl7 t7 vdd 0 ring_load
Xl8 t8 vdd 0 ring_load
Cdiv ckdiv 0 {2f*cspread}

* kick the ring off its metastable point
.ic v(xring.r0)=0 v(xring.r1)={vdd}

.options rshunt=1e9 itl1=1000 itl2=1000
.control
option method=trap
tran @STEP@ @TSTOP@
wrdata ring_osc.txt v(t0) v(ckdiv) i(vdd) v(vctrl)
echo ECPLL_RUN_FINISHED
.endc
.end
