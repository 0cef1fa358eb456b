bias bench: pump UP and DN current at every ICP code, VCTRL held at VMID
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/cpump.sp
.include benches/lib/stimulus.sp

vdd vdd 0 {vdd}

* IREF through the bench's own mirror, read at the pin
xiref irefo vdd 0 bench_iref
viref irefo iref 0

* pump code through a driver's resistance, set by the control block
vc0 cs0 0 0
rc0 cs0 icp0 {1k*rspread}
vc1 cs1 0 0
rc1 cs1 icp1 {1k*rspread}
vc2 cs2 0 0
rc2 cs2 icp2 {1k*rspread}
vc3 cs3 0 0
rc3 cs3 icp3 {1k*rspread}
vc4 cs4 0 0
rc4 cs4 icp4 {1k*rspread}

* steering inputs, set by the control block; preset off
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpre preset 0 0
vpreb presetb 0 {vdd}

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdd 0 bias
xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdd 0 cpump
* the ring's IRING diode, 16 fins
Nringd iring iring vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4

* VCTRL and C1 held at VMID; the current into VCTRL is read at evctrl
evctrl vctrl 0 vmid 0 1
evc1 vc1 0 vctrl 0 1

* wire loads of the bench nets
cw_icp0 icp0 0 {0.15f*wire*cspread}
cw_icp1 icp1 0 {0.15f*wire*cspread}
cw_icp2 icp2 0 {0.15f*wire*cspread}
cw_icp3 icp3 0 {0.15f*wire*cspread}
cw_icp4 icp4 0 {0.15f*wire*cspread}

* the bias block's off legs need the shunt for an operating point at ff (bias notes)
.options rshunt=1e10 itl2=1000 noopiter
.control
@CODES@
echo ECPLL_RUN_FINISHED
.endc
.end
