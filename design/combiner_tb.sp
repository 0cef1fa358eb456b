combiner: nine ring-like taps at the ring rate into CKC
.include header.spice
.include cells.spice
.include blocks/combiner.sp

.param fring=@FRING@
.param per={1/fring}
.param sedge=20p
.options method=trap

* supplies, the combiner on its own for power
VDDC vddc 0 {vdd}
VDDT vddt 0 {vdd}

* tap drivers
* Tap k rises at k*per/18 for even k and (k+9)*per/18 for odd k, as in an inverting ring. Each driver is
* a kit inverter fed by the inverse of its tap, so the combiner sees real edges and a real source impedance.
VS0 s0 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={0*per/18}
VS1 s1 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={10*per/18}
VS2 s2 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={2*per/18}
VS3 s3 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={12*per/18}
VS4 s4 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={4*per/18}
VS5 s5 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={14*per/18}
VS6 s6 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={6*per/18}
VS7 s7 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={16*per/18}
VS8 s8 0 pwl(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={8*per/18}
XD0 s0 t0 vddt 0 tbdrv
XD1 s1 t1 vddt 0 tbdrv
XD2 s2 t2 vddt 0 tbdrv
XD3 s3 t3 vddt 0 tbdrv
XD4 s4 t4 vddt 0 tbdrv
XD5 s5 t5 vddt 0 tbdrv
XD6 s6 t6 vddt 0 tbdrv
XD7 s7 t7 vddt 0 tbdrv
XD8 s8 t8 vddt 0 tbdrv

.subckt tbdrv a y vdd vss
* sized for 20 to 40 ps tap edges into two gate inputs and the tap wire
Nn y a vss vss nmos_lvt l=20n nfin=5 nf=1 m=1
Np y a vdd vdd pmos_lvt l=20n nfin=5 nf=1 m=1
.ends

* tap wires
CT0 t0 0 {1f*wire*cspread}
CT1 t1 0 {1f*wire*cspread}
CT2 t2 0 {1f*wire*cspread}
CT3 t3 0 {1f*wire*cspread}
CT4 t4 0 {1f*wire*cspread}
CT5 t5 0 {1f*wire*cspread}
CT6 t6 0 {1f*wire*cspread}
CT7 t7 0 {1f*wire*cspread}
CT8 t8 0 {1f*wire*cspread}

* device under test
XC t0 t1 t2 t3 t4 t5 t6 t7 t8 ckc vddc 0 combiner

* output buffer input and its wire
CL ckc 0 {2f*cspread}
CW ckc 0 {0.15f*wire*cspread}

.control
set numdgt=12
tran @STEP@ @TMAX@ 0 @STEP@
wrdata combiner_tb.txt v(ckc) i(vddc) v(t0) v(t1) v(xc.e0) v(xc.m0) v(xc.j)
echo ECPLL_RUN_FINISHED
.endc
.end
