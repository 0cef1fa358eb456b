bias bench: ring bias alone through one CTR change, one starve device of each kind as its load
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/ring.sp
.include benches/lib/stimulus.sp

vdd vdd 0 {vdd}
xiref iref vdd 0 bench_iref

* CTR bits from the logic's flops, each through a driver's resistance; dc holds the new code
@CTR_SOURCES@

* pump code 12 and PRESET off, static
vicp0 icp0 0 0
vicp1 icp1 0 0
vicp2 icp2 0 {vdd}
vicp3 icp3 0 {vdd}
vicp4 icp4 0 0
vpre pres 0 @PRESET@
rpre pres preset {1k*rspread}
vpreb prebs 0 @PRESETB@
rpreb prebs presetb {1k*rspread}

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdd 0 bias
Npump ipump ipump vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4
xrb vctrl iring preset presetb ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vdd 0 ring_bias
* VCTRL held at VMID, as during the preset
evctrl vctrl 0 vmid 0 1

* one starve device of each kind, drains held at VDD/2
vsp dp 0 {vdd/2}
Nsp dp vbp vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=192
vsn dn 0 {vdd/2}
Nsn dn vbn 0 0 nmos_lvt l=40n nfin=4 nf=1 m=192

* wire loads of the bench nets
cw_vbp vbp 0 {0.15f*wire*cspread}
cw_vbn vbn 0 {0.15f*wire*cspread}
cw_iring iring 0 {0.15f*wire*cspread}
cw_preset preset 0 {0.15f*wire*cspread}
cw_presetb presetb 0 {0.15f*wire*cspread}
@CTR_WIRES@

.options method=trap reltol=1e-4 rshunt=1e10 itl1=1000 itl2=1000
.control
* the new code settled, from the sources' dc values
op
echo BIAS_END $&i(vsp) $&i(vsn)
* the change, from the old code settled at t = 0
save i(vsp) i(vsn)
tran 1n @TSTOP@ 0 @TMAX@
wrdata ctr.txt i(vsp) i(vsn)
echo ECPLL_RUN_FINISHED
.endc
.end
