bias bench: ring bias alone from power-up or a restart to the band search, one starve device of each kind as its load
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/ring.sp

* supply, the IREF feed, CTR and PRESET from the case; dc holds the settled values
@SOURCES@

* IREF as the SoC's bandgap current through the bench's PMOS mirror, rising with the supply
iref diode 0 @IREF@
Npd diode diode vdd vdd pmos_lvt l=100n nfin=8 nf=1 m=1
Npo iref diode vdd vdd pmos_lvt l=100n nfin=8 nf=1 m=1

* pump code 12, from the logic on the same supply
eicp0 icp0 0 vdd 0 0
eicp1 icp1 0 vdd 0 0
eicp2 icp2 0 vdd 0 1
eicp3 icp3 0 vdd 0 1
eicp4 icp4 0 vdd 0 0

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdd 0 bias
Npump ipump ipump vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4
xrb vctrl iring preset presetb ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vdd 0 ring_bias
* VCTRL held at VMID, as during the preset
evctrl vctrl 0 vmid 0 1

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
cw_preset preset 0 {0.15f*wire*cspread}
cw_presetb presetb 0 {0.15f*wire*cspread}
cw_ctr0 ctr0 0 {0.15f*wire*cspread}
cw_ctr1 ctr1 0 {0.15f*wire*cspread}
cw_ctr2 ctr2 0 {0.15f*wire*cspread}
cw_ctr3 ctr3 0 {0.15f*wire*cspread}
cw_ctr4 ctr4 0 {0.15f*wire*cspread}
cw_ctr5 ctr5 0 {0.15f*wire*cspread}
cw_ctr6 ctr6 0 {0.15f*wire*cspread}
cw_ctr7 ctr7 0 {0.15f*wire*cspread}

.options method=trap reltol=1e-4 rshunt=1e10 itl1=1000 itl2=1000
.control
* settled values, from the sources' dc values
op
echo BIAS_END $&i(esp) $&i(esn)
save i(esp) i(esn)
tran 1n @TSTOP@ 0 @TMAX@
wrdata settle.txt i(esp) i(esn)
echo ECPLL_RUN_FINISHED
.endc
.end
