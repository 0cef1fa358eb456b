ecpll ring and divider block run: bias, ring and divider on transistors, VCTRL forced
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/ring.sp
.include blocks/divider.sp
.include benches/lib/stimulus.sp

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xiref iref vdd 0 bench_iref
* band and ratio bits through a driver's resistance
vb0 bs0 0 @B0@
rb0 bs0 b0 {1k*rspread}
vb1 bs1 0 @B1@
rb1 bs1 b1 {1k*rspread}
vb2 bs2 0 @B2@
rb2 bs2 b2 {1k*rspread}
vb3 bs3 0 @B3@
rb3 bs3 b3 {1k*rspread}
vb4 bs4 0 @B4@
rb4 bs4 b4 {1k*rspread}
vns0 nsels0 0 @NSEL0@
rns0 nsels0 nsel0 {1k*rspread}
vns1 nsels1 0 @NSEL1@
rns1 nsels1 nsel1 {1k*rspread}
vrst rsti 0 pwl(0 0 @T_RELEASE@ 0 '@T_RELEASE@+20p' {vdd})
xdrst rsti rstb vdd 0 bench_drv
* VCTRL held by the bench in place of the pump, through the filter's shunt capacitor
vctrl vsrc 0 pwl(@VCTRL_PWL@)
rctrl vsrc vctrl {200*rspread}
cctrl vctrl 0 {1.3p*cspread}

xbias iref 0 0 0 0 0 ipump iring vmid vdd 0 bias
* centring code at mid-scale (128) through driver resistance
vc0 cs0 0 0
rc0 cs0 ctr0 {1k*rspread}
vc1 cs1 0 0
rc1 cs1 ctr1 {1k*rspread}
vc2 cs2 0 0
rc2 cs2 ctr2 {1k*rspread}
vc3 cs3 0 0
rc3 cs3 ctr3 {1k*rspread}
vc4 cs4 0 0
rc4 cs4 ctr4 {1k*rspread}
vc5 cs5 0 0
rc5 cs5 ctr5 {1k*rspread}
vc6 cs6 0 0
rc6 cs6 ctr6 {1k*rspread}
vc7 cs7 0 {vdd}
rc7 cs7 ctr7 {1k*rspread}

xring vctrl iring 0 vddr b0 b1 b2 b3 b4 ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckr vddr 0 ring
xdiv ckr rstb nsel0 nsel1 fb vdd 0 divider
* IPUMP is idle at code 0; a diode keeps the node defined
Npumpd ipump ipump vdd vdd pmos_lvt l=20n nfin=4 nf=1 m=1

* each tap carries the combiner inputs (6.3 fF at tt) and 1 fF of wire
ct0 t0 0 {7.3f*cspread}
ct1 t1 0 {7.3f*cspread}
ct2 t2 0 {7.3f*cspread}
ct3 t3 0 {7.3f*cspread}
ct4 t4 0 {7.3f*cspread}
ct5 t5 0 {7.3f*cspread}
ct6 t6 0 {7.3f*cspread}
ct7 t7 0 {7.3f*cspread}
ct8 t8 0 {7.3f*cspread}
cw_ckr ckr 0 {0.15f*wire*cspread}
* CKR also goes to the logic's band counter
cl_ckr ckr 0 0.5f
cw_fb fb 0 {1.15f*wire*cspread}

@RING_IC@
* the operating point of the whole loop needs more iterations than the default,
* and rshunt (1 GOhm on every node) keeps the output buffer and the bias mirrors' idle legs solvable
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000
.control
save v(ckr) v(fb) v(vctrl) vddr#branch
tran 2p @TSTOP@ 0 @TMAX@
wrdata ring.txt v(ckr) v(fb) v(vctrl) i(vddr)
echo ECPLL_RUN_FINISHED
.endc
.end
