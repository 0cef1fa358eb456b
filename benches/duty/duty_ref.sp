duty_ref: chopped trim search at the REF rate, tap buffers, combiner and output buffer on transistors, trim logic in Icarus
.include header.spice
.include cells.spice
.include blocks/combiner.sp
.include blocks/outbuf.sp
.include benches/lib/stimulus.sp

* supplies
Vtap vtap 0 {vdd}
Vcomb vcomb 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdrv vdrv 0 {vdd}

* nine ring phases, periodic from t = 0
@PHASES@

* tap buffers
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

* REF and CLKEN through bench drivers
Vrefs refs 0 @REF_SOURCE@
Xref refs ref vdrv 0 bench_drv
Vens ens 0 @CLKEN_SOURCE@
Xen ens clken vdrv 0 bench_drv
Vrsts rsts 0 @RESET_SOURCE@

* trim logic
* The bridges and the cosim take 1 ps in place of their 1 ns default, so the logic samples DHI
* at the REF edge as the chip does. An X output reads as 0: only TRIM5 differs from the reset
* state, and the code on the corrector is 0 either way.
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p)
.model trim_logic d_cosim simulation="ivlng" sim_args=["duty_ref_logic"] delay=1p
Ain [ref rsts clken dhi] [dref drstn dclken ddhi] logic_in
Alogic [dref drstn dclken ddhi] [dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dchop ddone dfail] trim_logic
Aout [dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dchop ddone dfail]
+ [ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 lchop done fail] logic_out

* TRIM and CHOP onto the output buffer through bench drivers
Xtrim0 ltrim0 trim0 vdrv 0 bench_drv
Xtrim1 ltrim1 trim1 vdrv 0 bench_drv
Xtrim2 ltrim2 trim2 vdrv 0 bench_drv
Xtrim3 ltrim3 trim3 vdrv 0 bench_drv
Xtrim4 ltrim4 trim4 vdrv 0 bench_drv
Xtrim5 ltrim5 trim5 vdrv 0 bench_drv
Xchop lchop chop vdrv 0 bench_drv
Cwtrim0 trim0 0 {0.15f*wire*cspread}
Cwtrim1 trim1 0 {0.15f*wire*cspread}
Cwtrim2 trim2 0 {0.15f*wire*cspread}
Cwtrim3 trim3 0 {0.15f*wire*cspread}
Cwtrim4 trim4 0 {0.15f*wire*cspread}
Cwtrim5 trim5 0 {0.15f*wire*cspread}
Cwchop chop 0 {0.15f*wire*cspread}

* 1 nS on every node, as in the duty deck
.options method=trap rshunt=1e9
.control
@ALTERS@
@SAVE@
set filetype=binary
@STOPS@
tran 1p @TSTOP@ 0 @TMAX@
@CHECKPOINTS@
echo ECPLL_RUN_FINISHED
.endc
.end
