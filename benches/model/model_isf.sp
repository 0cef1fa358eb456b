ecpll ring impulse sensitivity: small charge kicks on ring node 0 in one transient, then a supply step
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include benches/lib/stimulus.sp

@RING_PROBE@

* supply of the bias and the ring, stepped down after the kicks for the pushing; the bench's
* IREF mirror stands in for the SoC's reference and keeps its own supply
vdd vdd 0 pwl(0 {vdd} @TSUPPLY@ {vdd} @TSUPPLY_END@ {vdd-@DVDD@})
vddr vddr 0 pwl(0 {vdd} @TSUPPLY@ {vdd} @TSUPPLY_END@ {vdd-@DVDD@})
vref vref 0 {vdd}
xiref iref vref 0 bench_iref

* band bits through a driver's resistance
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

* VCTRL held at the lock point through the filter's shunt capacitor
vctrl vsrc 0 @VCTRL@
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

xring vctrl iring 0 vddr b0 b1 b2 b3 b4 ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckr vddr 0 r0 r8 vbp vbn ring_probe
* IPUMP is idle at code 0; a diode keeps the node defined
Npumpd ipump ipump vdd vdd pmos_lvt l=20n nfin=4 nf=1 m=1

* taps carry the combiner inputs and 1 fF of wire, CKDIV the divider input
ct0 t0 0 {7.3f*cspread}
ct1 t1 0 {7.3f*cspread}
ct2 t2 0 {7.3f*cspread}
ct3 t3 0 {7.3f*cspread}
ct4 t4 0 {7.3f*cspread}
ct5 t5 0 {7.3f*cspread}
ct6 t6 0 {7.3f*cspread}
ct7 t7 0 {7.3f*cspread}
ct8 t8 0 {7.3f*cspread}
* CKDIV drives the divider's clock input and the band counter's 0.5 fF, as in the loop
xckin ckr ckrb vddr 0 divider_ckin
cckr ckr 0 {0.5f*cspread}
cckrb ckrb 0 {0.15f*wire*cspread}

* charge kicks, each about 10 ps long
ikick 0 r0 pwl(@KICKS@)

* bias line guesses on the ring's ports: with the ring nodes held at the rails, gmin stepping
* alone found a wrong operating point of the DAC's bias at tt (VBP at -1 V)
.nodeset v(iring)=0.31 v(vbp)=0.28 v(vbn)=0.38
* every ring node at alternate rails, one front between nodes 8 and 0
.ic v(r0)=0 v(xring.r1)={vdd} v(xring.r2)=0 v(xring.r3)={vdd} v(xring.r4)=0
+ v(xring.r5)={vdd} v(xring.r6)=0 v(xring.r7)={vdd} v(r8)=0
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000
.control
save v(r0) v(r8)
tran 1p @TSTOP@ 0 @TMAX@
wrdata isf.txt v(r0) v(r8)
echo ECPLL_RUN_FINISHED
.endc
.end
