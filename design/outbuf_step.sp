outbuf trim code change while CKC runs at 4.5 GHz, 50 fF load
.include header.spice
.include cells.spice
.include benches/lib/stimulus.sp
.include @BLOCK@

.param duty=@DUTY@ tsw=@TSW@

Vdd VDD 0 {vdd}
Vbench VDDB 0 {vdd}
Vss VSS 0 0

* CKC from a bench driver or from the combiner
.include @SOURCE@
Cwck CKC VSS {0.15f*wire*cspread}

Ven CLKEN 0 {vdd}
Vref REF 0 0
Vchop CHOP 0 0

* each TRIM bit goes from its first to its second value at tsw, through a bench driver
Vs0 S0 0 PWL(0 {@A0@*vdd} {tsw} {@A0@*vdd} {tsw+20p} {@B0@*vdd})
Vs1 S1 0 PWL(0 {@A1@*vdd} {tsw} {@A1@*vdd} {tsw+20p} {@B1@*vdd})
Vs2 S2 0 PWL(0 {@A2@*vdd} {tsw} {@A2@*vdd} {tsw+20p} {@B2@*vdd})
Vs3 S3 0 PWL(0 {@A3@*vdd} {tsw} {@A3@*vdd} {tsw+20p} {@B3@*vdd})
Vs4 S4 0 PWL(0 {@A4@*vdd} {tsw} {@A4@*vdd} {tsw+20p} {@B4@*vdd})
Vs5 S5 0 PWL(0 {@A5@*vdd} {tsw} {@A5@*vdd} {tsw+20p} {@B5@*vdd})
Xb0 S0 TRIM0 VDDB VSS bench_drv
Xb1 S1 TRIM1 VDDB VSS bench_drv
Xb2 S2 TRIM2 VDDB VSS bench_drv
Xb3 S3 TRIM3 VDDB VSS bench_drv
Xb4 S4 TRIM4 VDDB VSS bench_drv
Xb5 S5 TRIM5 VDDB VSS bench_drv

Xdut CKC CLKEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP REF CLKOUT DHI VDD VSS outbuf
Cload CLKOUT 0 {50f*cspread}
Cdhi DHI 0 {1f*cspread}

* 1 nS on every node for the operating point at ff, as in the trim deck
.options rshunt=1e9

.control
option method=trap
save v(CKC) v(CLKOUT) v(Xdut.CLKOUTB) v(Xdut.X1) v(Xdut.X2) i(Vdd)
tran @STEP@ @TSTOP@
wrdata outbuf_trim.txt v(CKC) v(CLKOUT) v(Xdut.CLKOUTB) v(Xdut.X1) v(Xdut.X2) i(Vdd)
echo ECPLL_RUN_FINISHED
.endc
.end
