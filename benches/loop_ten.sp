ecpll ten-cycle run: every analog block on transistors, from the preset band, codes and VCTRL
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/pfd.sp
.include blocks/cpump.sp
.include blocks/ring.sp
.include blocks/divider.sp
.include blocks/combiner.sp
.include blocks/outbuf.sp
.include blocks/ecpll_analog.sp
.include benches/stimulus.sp

* one supply for each block, for power by block
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddr vddr 0 {vdd}
vddd vddd 0 {vdd}
vddc vddc 0 {vdd}
vddo vddo 0 {vdd}

vref refi 0 pwl(@REF_PWL@)
xdref refi ref vdd 0 bench_drv
vrst rsti 0 pwl(0 0 @T_RELEASE@ 0 '@T_RELEASE@+20p' {vdd})
xdrst rsti rstb vdd 0 bench_drv
xiref iref vdd 0 bench_iref

vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vb4 b4 0 @B4@
vns0 nsel0 0 @NSEL0@
vns1 nsel1 0 @NSEL1@
vicp0 icp0 0 @ICP0@
vicp1 icp1 0 @ICP1@
vicp2 icp2 0 @ICP2@
vicp3 icp3 0 @ICP3@
vicp4 icp4 0 @ICP4@
* trim at mid-scale, clock enabled, loop released
vtr0 trim0 0 0
vtr1 trim1 0 0
vtr2 trim2 0 0
vtr3 trim3 0 0
vtr4 trim4 0 0
vtr5 trim5 0 0
vchop chop 0 0
vclken clken 0 {vdd}
vpre preset 0 0
vpreb presetb 0 {vdd}

xa ref rstb iref b0 b1 b2 b3 b4 nsel0 nsel1 icp0 icp1 icp2 icp3 icp4
+ trim0 trim1 trim2 trim3 trim4 trim5 preset presetb chop clken
+ clkout fb ckr perr dhi vctrl
+ vdda vddr vddd vddc vddo 0 ecpll_analog
cload clkout 0 50f
* PERR, DHI and CKR go to the logic's flip-flops
cl_perr perr 0 0.5f
cl_dhi dhi 0 0.5f
cl_ckr ckr 0 0.5f

.ic v(vctrl)=@VLOCK@ v(xa.vc1)=@VLOCK@
@RING_IC@
* the operating point of the whole loop needs more iterations than the default,
* and rshunt (1 GOhm on every node) keeps the output buffer and the bias mirrors' idle legs solvable
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000
.control
tran 1p @TSTOP@ 0 @TMAX@
wrdata ten.txt v(ref) v(fb) v(ckr) v(vctrl) v(clkout) i(vdda) i(vddr) i(vddd) i(vddc) i(vddo)
echo ECPLL_RUN_FINISHED
.endc
.end
