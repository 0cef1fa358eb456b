ring oscillator, VCTRL and band code stepped through their levels, CTR held
.include header.spice
.include cells.spice
.include blocks/ring.sp

* supply and bias
Vdd vdd 0 @VDD@
Iref vdd bref {20u/rspread}
Nref bref bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Nsink iring bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Cref bref 0 {100f*cspread}
Vctrl vsrc 0 pwl(@VCTRL_PWL@)

* VCTRL through the filter's shunt capacitor, so the ring sees no source corner
Rctrl vsrc vctrl {200*rspread}
Cctrl vctrl 0 {1.3p*cspread}

* band code through driver resistance
Vb0 bs0 0 @B0@
Rb0 bs0 b0 {1k*rspread}
Vb1 bs1 0 @B1@
Rb1 bs1 b1 {1k*rspread}
Vb2 bs2 0 @B2@
Rb2 bs2 b2 {1k*rspread}
Vb3 bs3 0 @B3@
Rb3 bs3 b3 {1k*rspread}
Vb4 bs4 0 @B4@
Rb4 bs4 b4 {1k*rspread}

* centring code through driver resistance, held for the whole run because of its 6.6 us low-pass
Vc0 cs0 0 {@C0@*vdd}
Rc0 cs0 ctr0 {1k*rspread}
Vc1 cs1 0 {@C1@*vdd}
Rc1 cs1 ctr1 {1k*rspread}
Vc2 cs2 0 {@C2@*vdd}
Rc2 cs2 ctr2 {1k*rspread}
Vc3 cs3 0 {@C3@*vdd}
Rc3 cs3 ctr3 {1k*rspread}
Vc4 cs4 0 {@C4@*vdd}
Rc4 cs4 ctr4 {1k*rspread}
Vc5 cs5 0 {@C5@*vdd}
Rc5 cs5 ctr5 {1k*rspread}
Vc6 cs6 0 {@C6@*vdd}
Rc6 cs6 ctr6 {1k*rspread}
Vc7 cs7 0 {@C7@*vdd}
Rc7 cs7 ctr7 {1k*rspread}

Xring vctrl iring 0 vdd b0 b1 b2 b3 b4 ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckdiv vdd 0 ring

* combiner inputs, 6.3 fF a tap as measured on the combiner, and the 1 fF tap wire
Cl0 t0 0 {6.3f*cspread}
Cl1 t1 0 {6.3f*cspread}
Cl2 t2 0 {6.3f*cspread}
Cl3 t3 0 {6.3f*cspread}
Cl4 t4 0 {6.3f*cspread}
Cl5 t5 0 {6.3f*cspread}
Cl6 t6 0 {6.3f*cspread}
Cl7 t7 0 {6.3f*cspread}
Cl8 t8 0 {6.3f*cspread}
Cw0 t0 0 {1f*wire*cspread}
Cw1 t1 0 {1f*wire*cspread}
Cw2 t2 0 {1f*wire*cspread}
Cw3 t3 0 {1f*wire*cspread}
Cw4 t4 0 {1f*wire*cspread}
Cw5 t5 0 {1f*wire*cspread}
Cw6 t6 0 {1f*wire*cspread}
Cw7 t7 0 {1f*wire*cspread}
Cw8 t8 0 {1f*wire*cspread}
* CKDIV drives the divider's clock input and the band counter's 0.5 fF, as in the loop
Xdiv ckdiv ckdivb vdd 0 divider_ckin
Cdiv ckdiv 0 {0.5f*cspread}
Cdivb ckdivb 0 {0.15f*wire*cspread}

* No .ic kick: holding two nodes apart stops the operating point at ff, and the ring
* leaves its metastable point within about 2 ns on its own. The operating point at -40 C
* needs the bias lines and the filtered gate of the static copy (VF of ring_ctrdac) guessed, and
* ring.py retries with a second guess, because no one guess serves every corner at -40 C.
.nodeset v(bref)=0.3 v(iring)=0.32 v(xring.xbias.vbm)=0.38 v(xring.vbn)=0.38 v(xring.vbp)=0.31 v(xring.xbias.xdac.vf)=0.36 v(xring.xbias.sum)=0.36 v(xring.xbias.vbs)=0.40 v(xring.xbias.vfp)=0.47 v(xring.xbias.vfn)=0.29 v(xring.xbias.dump)=0.38 v(xring.xbias.xdac.vbq)=0.32
.nodeset v(xring.r0)=0.34 v(xring.r1)=0.34 v(xring.r2)=0.34 v(xring.r3)=0.34 v(xring.r4)=0.34
.nodeset v(xring.r5)=0.34 v(xring.r6)=0.34 v(xring.r7)=0.34 v(xring.r8)=0.34
.options rshunt=@RSHUNT@ itl1=1000 itl2=1000
.control
option method=trap
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) vdd#branch v(vctrl)
tran @STEP@ @TSTOP@
wrdata ring_osc.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) i(vdd) v(vctrl)
echo ECPLL_RUN_FINISHED
.endc
.end
