ecpll edge spacing: ring and combiner at 500 MHz, one mismatch seed or none
.include header.spice
.include cells.spice
.include blocks/ring.sp
.include blocks/combiner.sp

* supplies, apart so the combiner's own power can be read
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddo vddo 0 {vdd}

* ring current reference, as in the ring bench
Iref vdd bref {20u/rspread}
Nref bref bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Nsink iring bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Cref bref 0 {100f*cspread}

* VCTRL through the filter's shunt capacitor
Vctrl vsrc 0 pwl(@VCTRL_PWL@)
Rctrl vsrc vctrl {200*rspread}
Cctrl vctrl 0 {1.3p*cspread}

* band and centring codes through driver resistance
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

* ring and combiner as in the analog top, PRESET off
Xring vctrl iring 0 vdd b0 b1 b2 b3 b4 ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckdiv vdd 0 ring
Xcomb t0 t1 t2 t3 t4 t5 t6 t7 t8 ckc vddc 0 combiner

* tap-to-combiner wires
Cw0 t0 0 {1f*wire*cspread}
Cw1 t1 0 {1f*wire*cspread}
Cw2 t2 0 {1f*wire*cspread}
Cw3 t3 0 {1f*wire*cspread}
Cw4 t4 0 {1f*wire*cspread}
Cw5 t5 0 {1f*wire*cspread}
Cw6 t6 0 {1f*wire*cspread}
Cw7 t7 0 {1f*wire*cspread}
Cw8 t8 0 {1f*wire*cspread}

* CKDIV into the divider's clock input and the band counter's 0.5 fF
Xdiv ckdiv ckdivb vdd 0 divider_ckin
Cdiv ckdiv 0 {0.5f*cspread}
Cdivb ckdivb 0 {0.15f*wire*cspread}

* CKC into the output buffer's first inverter, which drives the enable gate (open) and the
* clocks of the two enable flip-flops (20 fins of gate, lumped)
Cwc ckc 0 {0.15f*wire*cspread}
Xnext ckc ckcb vddo 0 outbuf_invck
Xgate ckcb 0 ckg vddo 0 outbuf_nor2
Cwb ckcb 0 {0.15f*wire*cspread}
Cff ckcb 0 {1f*cspread}
Cwg ckg 0 {0.15f*wire*cspread}

* The bias guesses of ring_ic alone left the operating point at the bench's IREF diode for
* some seeds, so the reference, the DAC's summing node and the V-to-I are guessed too.
@RING_IC@
.nodeset v(bref)=0.3 v(iring)=0.32 v(xring.xbias.sum)=0.36 v(xring.xbias.vbs)=0.40 v(xring.xbias.vfp)=0.47 v(xring.xbias.vfn)=0.29 v(xring.xbias.dump)=0.38
.options rshunt=@RSHUNT@ itl1=1000 itl2=1000
.control
option method=trap
@ALTERS@
save @SAVES@
tran @STEP@ @TSTOP@
wrdata spacing.txt @VECTORS@
echo ECPLL_RUN_FINISHED
.endc
.end
