duty: tap buffers, combiner and output buffer at 4.5 GHz with CLKOUT into 50 fF, one trim code
.include header.spice
.include cells.spice
.include blocks/combiner.sp
.include blocks/outbuf.sp
.include benches/lib/stimulus.sp

* supplies, one for each block so its power is read alone
Vtap vtap 0 {vdd}
Vcomb vcomb 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdrv vdrv 0 {vdd}

* nine ring phases
* Each source is periodic from t = 0, so a run restarted at a whole ring period sees the same
* edges. Tap k rises k/18 of a ring period after tap 0 for even k and (k+9)/18 for odd k, as in
* an inverting ring.
@PHASES@

* tap buffers as in the ring, each tap net into the combiner with its wire
Xt0 r0 t0 vtap 0 ring_tap
Xt1 r1 t1 vtap 0 ring_tap
Xt2 r2 t2 vtap 0 ring_tap
Xt3 r3 t3 vtap 0 ring_tap
Xt4 r4 t4 vtap 0 ring_tap
Xt5 r5 t5 vtap 0 ring_tap
Xt6 r6 t6 vtap 0 ring_tap
Xt7 r7 t7 vtap 0 ring_tap
Xt8 r8 t8 vtap 0 ring_tap
Cwt0 t0 0 {1f*wire*cspread}
Cwt1 t1 0 {1f*wire*cspread}
Cwt2 t2 0 {1f*wire*cspread}
Cwt3 t3 0 {1f*wire*cspread}
Cwt4 t4 0 {1f*wire*cspread}
Cwt5 t5 0 {1f*wire*cspread}
Cwt6 t6 0 {1f*wire*cspread}
Cwt7 t7 0 {1f*wire*cspread}
Cwt8 t8 0 {1f*wire*cspread}

* combiner and output buffer
Xc t0 t1 t2 t3 t4 t5 t6 t7 t8 ckc vcomb 0 combiner
Cwckc ckc 0 {0.15f*wire*cspread}
Xo ckc clken trim0 trim1 trim2 trim3 trim4 trim5 chop ref clkout dhi vbuf 0 outbuf
Cload clkout 0 {50f*cspread}
Cdhi dhi 0 {1f*cspread}

* logic inputs: CLKEN and REF through bench drivers, TRIM and CHOP static
Vens ens 0 @CLKEN_SOURCE@
Xen ens clken vdrv 0 bench_drv
Vrefs refs 0 @REF_SOURCE@
Xref refs ref vdrv 0 bench_drv
Vtrim0 trim0 0 @TRIM0@
Vtrim1 trim1 0 @TRIM1@
Vtrim2 trim2 0 @TRIM2@
Vtrim3 trim3 0 @TRIM3@
Vtrim4 trim4 0 @TRIM4@
Vtrim5 trim5 0 @TRIM5@
Vchop chop 0 @CHOP@

@INITIAL@

* 1 nS on every node: at ff some trim codes of the output buffer find no operating point without it,
* as in the loop decks
.options method=trap rshunt=1e9
.control
@ALTERS@
@SAVE@
tran @TSTEP@ @TSTOP@ @TSAVE@ @TMAX@ @UIC@
@WRITE@
echo ECPLL_RUN_FINISHED
.endc
.end
