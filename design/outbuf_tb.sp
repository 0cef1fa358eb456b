outbuf development bench: CKC at 4.5 GHz, enable, trim code, 50 fF load
.include header.spice
.include cells.spice
.include blocks/outbuf.sp

.param period={1/4.5g} duty=@DUTY@ edge=20p

* bench driver inverter from kit devices
.subckt tb_inv a y vdd vss
N1 y a vss vss nmos_lvt l=20n nfin=6 nf=1 m=1
N2 y a vdd vdd pmos_lvt l=20n nfin=6 nf=1 m=1
.ends

* supplies, the bench drivers on their own
Vdd VDD 0 {vdd}
Vbench VDDB 0 {vdd}
Vss VSS 0 0

* CKC: the source is low for duty*period, so CKC after the inverter is high for that long
Vck CKS 0 PWL(0 {vdd} 10p {vdd} {10p+edge} 0 {10p+duty*period} 0 {10p+duty*period+edge} {vdd} {period} {vdd}) r=0
Xck CKS CKC VDDB VSS tb_inv

* CLKEN and REF from the logic
Ven ENS 0 PWL(0 {vdd} @TON@ {vdd} {@TON@+50p} 0 @TOFF@ 0 {@TOFF@+50p} {vdd})
Xen ENS CLKEN VDDB VSS tb_inv
Vref REFS 0 PULSE({vdd} 0 @TREF@ 30p 30p 5n 10n)
Xref REFS REF VDDB VSS tb_inv

* static controls
Vt0 TRIM0 0 {@T0@*vdd}
Vt1 TRIM1 0 {@T1@*vdd}
Vt2 TRIM2 0 {@T2@*vdd}
Vt3 TRIM3 0 {@T3@*vdd}
Vt4 TRIM4 0 {@T4@*vdd}
Vt5 TRIM5 0 {@T5@*vdd}
Vchop CHOP 0 {@CHOP@*vdd}

* block and loads
Xdut CKC CLKEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP REF CLKOUT DHI VDD VSS outbuf
Cload CLKOUT 0 {50f*cspread}
Cdhi DHI 0 {1f*cspread}

* detector filters, at the gated values (0 V and VDD) or preset near their settled values, held through the
* operating point
.ic v(Xdut.FT1)={@PRESET_T@*vdd} v(Xdut.FT2)={@PRESET_T@*vdd} v(Xdut.FC1)={@PRESET_C@*vdd} v(Xdut.FC2)={@PRESET_C@*vdd}

* A 1 nS leak on every node: nodes between two off devices get no other conductance from the OSDI
* devices, and at -40 C the operating point of some trim codes fails with less.
.options rshunt=1e9

.control
option method=trap
tran @STEP@ @TSTOP@
wrdata outbuf_tb.txt v(CKC) v(CLKOUT) v(Xdut.CLKOUTB) v(DHI) v(CLKEN) v(REF) v(Xdut.FT2) v(Xdut.FC2) i(Vdd)
echo ECPLL_RUN_FINISHED
.endc
.end
