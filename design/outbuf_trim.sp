outbuf trim table: CKC at 4.5 GHz, one trim code, 50 fF load
.include header.spice
.include cells.spice
.include benches/lib/stimulus.sp
.include @BLOCK@

.param duty=@DUTY@

Vdd VDD 0 {vdd}
Vbench VDDB 0 {vdd}
Vss VSS 0 0

* CKC from a bench driver or from the combiner
.include @SOURCE@
Cwck CKC VSS {0.15f*wire*cspread}

* CLKEN high from the start, REF held low
Ven CLKEN 0 {vdd}
Vref REF 0 0
Vchop CHOP 0 0

Vt0 TRIM0 0 {@T0@*vdd}
Vt1 TRIM1 0 {@T1@*vdd}
Vt2 TRIM2 0 {@T2@*vdd}
Vt3 TRIM3 0 {@T3@*vdd}
Vt4 TRIM4 0 {@T4@*vdd}
Vt5 TRIM5 0 {@T5@*vdd}

Xdut CKC CLKEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP REF CLKOUT DHI VDD VSS outbuf
Cload CLKOUT 0 {50f*cspread}
Cdhi DHI 0 {1f*cspread}

* A 1 nS leak on every node: nodes between two off devices get no other conductance from the OSDI
* devices, and at -40 C the operating point of some trim codes fails with less.
.options rshunt=1e9

.control
option method=trap
save v(CKC) v(CLKOUT) v(Xdut.CLKOUTB) v(Xdut.X1) v(Xdut.X2) i(Vdd)
tran @STEP@ @TSTOP@
wrdata outbuf_trim.txt v(CKC) v(CLKOUT) v(Xdut.CLKOUTB) v(Xdut.X1) v(Xdut.X2) i(Vdd)
echo ECPLL_RUN_FINISHED
.endc
.end
