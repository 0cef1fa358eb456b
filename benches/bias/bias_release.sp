bias bench: detector, pump, filter and bias through the preset and the release
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/pfd.sp
.include blocks/cpump.sp
.include benches/lib/stimulus.sp

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
xiref iref vdd 0 bench_iref

* REF from t = 0; FB held low until the REF edge after the release, then in step with REF.
* The sources ramp over 200 ps, centred where a 20 ps edge crossed, because at ff the run
* stopped on the bench's IREF diode at a sharp source corner.
vref refi 0 pulse(0 {vdd} '@T_REF@-90p' 200p 200p 4.8n 10n)
xdref refi ref vdd 0 bench_drv
vfb fbi 0 pulse(0 {vdd} '@T_FB@-90p' 200p 200p 4.8n 10n)
xdfb fbi fb vdd 0 bench_drv

* PRESET off and RSTB high one clock-to-output delay after the release edge of REF, as the logic's flops
vrst rsti 0 pwl(0 0 @T_RELEASE@ 0 '@T_RELEASE@+20p' {vdd})
xdrst rsti rstb vdd 0 bench_drv
vpre prei 0 pwl(0 {vdd} @T_RELEASE@ {vdd} '@T_RELEASE@+20p' 0)
xdpre prei preset vdd 0 bench_drv
vpreb prebi 0 pwl(0 0 @T_RELEASE@ 0 '@T_RELEASE@+20p' {vdd})
xdpreb prebi presetb vdd 0 bench_drv

* the register block's pump code, each bit through a driver's resistance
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

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdda 0 bias
xpfd ref fb rstb up upb dn dnb perr vdda 0 pfd
xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdda 0 cpump
xlpf vctrl vc1 0 lpf
* the ring's IRING diode, 16 fins
Nringd iring iring vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4

* wire loads between the blocks, and the logic's flip-flop input on PERR
cw_ipump ipump 0 {0.15f*wire*cspread}
cw_iring iring 0 {0.15f*wire*cspread}
cw_vmid vmid 0 {0.15f*wire*cspread}
cw_up up 0 {0.15f*wire*cspread}
cw_upb upb 0 {0.15f*wire*cspread}
cw_dn dn 0 {0.15f*wire*cspread}
cw_dnb dnb 0 {0.15f*wire*cspread}
cw_vctrl vctrl 0 {0.15f*wire*cspread}
cw_rstb rstb 0 {0.15f*wire*cspread}
cw_preset preset 0 {0.15f*wire*cspread}
cw_presetb presetb 0 {0.15f*wire*cspread}
cw_icp0 icp0 0 {0.15f*wire*cspread}
cw_icp1 icp1 0 {0.15f*wire*cspread}
cw_icp2 icp2 0 {0.15f*wire*cspread}
cw_icp3 icp3 0 {0.15f*wire*cspread}
cw_icp4 icp4 0 {0.15f*wire*cspread}
cl_perr perr 0 {0.5f*cspread+0.15f*wire*cspread}

* The operating point with PRESET on is the settled preset, so no initial condition is set.
.options method=trap reltol=1e-4 rshunt=1e9 itl1=1000 itl2=1000
.control
save v(ref) v(fb) v(rstb) v(vctrl) v(up) v(dn)
tran 2p @TSTOP@ 0 @TMAX@
wrdata release.txt v(ref) v(fb) v(rstb) v(vctrl) v(up) v(dn)
echo ECPLL_RUN_FINISHED
.endc
.end
