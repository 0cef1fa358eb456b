bias bench: ring bias alone through a supply step, one starve device of each kind as its load
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/ring.sp

* supply: dc holds the new level for the settled point, the transient steps from the old one
@SUPPLY@

* IREF as the SoC's bandgap current through the bench's PMOS mirror on the same supply
iref diode 0 {10u/rspread}
Npd diode diode vdd vdd pmos_lvt l=100n nfin=8 nf=1 m=1
Npo iref diode vdd vdd pmos_lvt l=100n nfin=8 nf=1 m=1

* pump code 12, CTR 128 and PRESET off, from the logic on the same supply
eicp0 icp0 0 vdd 0 0
eicp1 icp1 0 vdd 0 0
eicp2 icp2 0 vdd 0 1
eicp3 icp3 0 vdd 0 1
eicp4 icp4 0 vdd 0 0
@CTR_SOURCES@
vpre pres 0 0
rpre pres preset {1k*rspread}
epreb prebs 0 vdd 0 1
rpreb prebs presetb {1k*rspread}

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdd 0 bias
Npump ipump ipump vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4
xrb vctrl iring preset presetb ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vdd 0 ring_bias
* VCTRL sits on the loop filter's 43 pF to ground, which holds it through the step; the loop's
* answer comes from the loop model
vvctrl vctrl 0 @VCTRL@

* one starve device of each kind, drains held at VDD/2
esp dp 0 vdd 0 0.5
Nsp dp vbp vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=192
esn dn 0 vdd 0 0.5
Nsn dn vbn 0 0 nmos_lvt l=40n nfin=4 nf=1 m=192

* wire loads of the bench nets
cw_diode diode 0 {0.15f*wire*cspread}
cw_iref iref 0 {0.15f*wire*cspread}
cw_vbp vbp 0 {0.15f*wire*cspread}
cw_vbn vbn 0 {0.15f*wire*cspread}
cw_iring iring 0 {0.15f*wire*cspread}
cw_ipump ipump 0 {0.15f*wire*cspread}
cw_vctrl vctrl 0 {0.15f*wire*cspread}
cw_preset preset 0 {0.15f*wire*cspread}
cw_presetb presetb 0 {0.15f*wire*cspread}
@CTR_WIRES@

.options method=trap reltol=1e-4 rshunt=1e10 itl1=1000 itl2=1000
.control
* settled at the new supply, from the sources' dc values
op
echo BIAS_END $&i(esp) $&i(esn)
* the step, from the old supply settled at t = 0
save i(esp) i(esn)
tran 1n @TSTOP@ 0 @TMAX@
wrdata supply.txt i(esp) i(esn)
echo ECPLL_RUN_FINISHED
.endc
.end
