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
.include blocks/vwin.sp
.include blocks/ecpll_analog.sp
.include benches/lib/stimulus.sp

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

* static codes, each through a driver's resistance
vb0 b0s 0 @B0@
rb0 b0s b0 {1k*rspread}
vb1 b1s 0 @B1@
rb1 b1s b1 {1k*rspread}
vb2 b2s 0 @B2@
rb2 b2s b2 {1k*rspread}
vb3 b3s 0 @B3@
rb3 b3s b3 {1k*rspread}
vb4 b4s 0 @B4@
rb4 b4s b4 {1k*rspread}
vnsel0 nsel0s 0 @NSEL0@
rnsel0 nsel0s nsel0 {1k*rspread}
vnsel1 nsel1s 0 @NSEL1@
rnsel1 nsel1s nsel1 {1k*rspread}
vicp0 icp0s 0 @ICP0@
ricp0 icp0s icp0 {1k*rspread}
vicp1 icp1s 0 @ICP1@
ricp1 icp1s icp1 {1k*rspread}
vicp2 icp2s 0 @ICP2@
ricp2 icp2s icp2 {1k*rspread}
vicp3 icp3s 0 @ICP3@
ricp3 icp3s icp3 {1k*rspread}
vicp4 icp4s 0 @ICP4@
ricp4 icp4s icp4 {1k*rspread}
* trim at zero, clock enabled, loop released
vtrim0 trim0s 0 0
rtrim0 trim0s trim0 {1k*rspread}
vtrim1 trim1s 0 0
rtrim1 trim1s trim1 {1k*rspread}
vtrim2 trim2s 0 0
rtrim2 trim2s trim2 {1k*rspread}
vtrim3 trim3s 0 0
rtrim3 trim3s trim3 {1k*rspread}
vtrim4 trim4s 0 0
rtrim4 trim4s trim4 {1k*rspread}
vtrim5 trim5s 0 0
rtrim5 trim5s trim5 {1k*rspread}
vchop chops 0 0
rchop chops chop {1k*rspread}
vclken clkens 0 {vdd}
rclken clkens clken {1k*rspread}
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
vpreset presets 0 0
rpreset presets preset {1k*rspread}
vpresetb presetbs 0 {vdd}
rpresetb presetbs presetb {1k*rspread}

xa ref rstb iref b0 b1 b2 b3 b4 nsel0 nsel1 icp0 icp1 icp2 icp3 icp4
+ trim0 trim1 trim2 trim3 trim4 trim5 preset presetb chop clken
+ ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7
+ clkout fb ckr perr dhi vhi vlo vctrl
+ vdda vddr vddd vddc vddo 0 ecpll_analog
cload clkout 0 50f
* PERR, DHI, VHI, VLO and CKR go to the logic's flip-flops
cl_perr perr 0 0.5f
cl_dhi dhi 0 0.5f
cl_vhi vhi 0 0.5f
cl_vlo vlo 0 0.5f
cl_ckr ckr 0 0.5f

.ic v(vctrl)=@VLOCK@ v(xa.vc1)=@VLOCK@
@RING_IC@
* the operating point of the whole loop needs more iterations than the default,
* and rshunt (1 GOhm on every node) keeps the output buffer and the bias mirrors' idle legs solvable
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000
.control
save v(ref) v(fb) v(ckr) v(vctrl) v(clkout) vdda#branch vddr#branch vddd#branch vddc#branch vddo#branch
tran 1p @TSTOP@ 0 @TMAX@
wrdata ten.txt v(ref) v(fb) v(ckr) v(vctrl) v(clkout) i(vdda) i(vddr) i(vddd) i(vddc) i(vddo)
echo ECPLL_RUN_FINISHED
.endc
.end
