ecpll settling run: transistor detector, pump, filter and bias, fitted ring and divider
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/pfd.sp
.include blocks/cpump.sp
.include blocks/vwin.sp
.include benches/lib/stimulus.sp

vdda vdda 0 {vdd}
vdd vdd 0 {vdd}

* reference, 1 ns late against the preset phase of the feedback
vref refi 0 pulse(0 {vdd} @REF_DELAY@ 20p 20p 4.98n 10n)
xdref refi ref vdd 0 bench_drv
xiref iref vdd 0 bench_iref

* pump code and preset, each through a driver's resistance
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
vpreset presets 0 0
rpreset presets preset {1k*rspread}
vpresetb presetbs 0 {vdd}
rpresetb presetbs presetb {1k*rspread}

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdda 0 bias
xpfd ref fb vdda up upb dn dnb perr vdda 0 pfd
xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdda 0 cpump
xlpf vctrl vc1 0 lpf
xvwin vctrl ref vhi vlo vdda 0 vwin
cl_vhi vhi 0 0.5f
cl_vlo vlo 0 0.5f
* the ring's bias input, as a diode-connected PMOS like the ring's own
Nringd iring iring vdd vdd pmos_lvt l=40n nfin=8 nf=1 m=1
cw_perr perr 0 {0.15f*wire*cspread}

* Fitted ring and divider: theta is the ring phase in cycles, less the nominal
* phase FNOM*time, so the integrator stays small over the run.
bth 0 theta i = @A0@ + @A1@*(v(vctrl)-0.35) + @A2@*(v(vctrl)-0.35)^2 - @FNOM@
cth theta 0 1
rth theta 0 1e12
bfb fbi 0 v = {vdd}*(0.5+0.5*tanh(20*sin(2*pi*(@FNOM@*time + v(theta) - @THETA0@)/@N@)))
xdfb fbi fb vdd 0 bench_drv

.ic v(vctrl)=@VLOCK@ v(vc1)=@VLOCK@ v(theta)=0
* the operating point of the whole loop needs more iterations than the default,
* and rshunt (1 GOhm on every node) keeps the output buffer and the bias mirrors' idle legs solvable;
* chgtol 1e-16 (default 1e-14) lets the step grow to 10 ps between the detector's edges without
* stopping on "timestep too small" (simulator notes)
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000 chgtol=1e-16
.control
save v(ref) v(fb) v(vctrl) v(perr)
tran 2p @TSTOP@ 0 @TMAX@
wrdata settle.txt v(ref) v(fb) v(vctrl) v(perr)
echo ECPLL_RUN_FINISHED
.endc
.end
