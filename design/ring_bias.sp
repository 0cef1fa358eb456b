ring bias alone, operating points and transients with a copy of the nine stages' starve devices
.include header.spice
.include cells.spice
.include blocks/ring.sp

* the bias block's own supply, apart from the load's, so its power can be read
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Iring iring 0 {20u/rspread}
Ciring iring 0 {5f*cspread} $ the bias block sink's drain
Vctrl vctrl 0 @VCTRL@

* CTR bits and PRESET as logic levels through driver resistance
@STIMULUS@
Rc0 cs0 ctr0 {1k*rspread}
Rc1 cs1 ctr1 {1k*rspread}
Rc2 cs2 ctr2 {1k*rspread}
Rc3 cs3 ctr3 {1k*rspread}
Rc4 cs4 ctr4 {1k*rspread}
Rc5 cs5 ctr5 {1k*rspread}
Rc6 cs6 ctr6 {1k*rspread}
Rc7 cs7 ctr7 {1k*rspread}
Rpr prs preset {1k*rspread}
Rpb prbs presetb {1k*rspread}

Xbias vctrl iring preset presetb ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vddb 0 ring_bias

* nine stages' starve devices in one of each kind, drains at VDD/2, so the lines see their real gate load
Nsn sn vbn 0 0 nmos_lvt l=40n nfin=4 nf=1 m=1728
Vsn hdd sn 0
Nsp sp vbp vddl vddl pmos_lvt l=40n nfin=4 nf=1 m=1728
Vsp sp hss 0
Vh hdd 0 {vdd/2}
Vl hss 0 {vdd/2}

.nodeset v(iring)=0.35 v(xbias.vbm)=0.37 v(vbn)=0.37 v(vbp)=0.29 v(xbias.xdac.vbq)=0.32 v(xbias.xdac.vf)=0.30 v(xbias.sum)=0.30
@IC@
* gear: with trap the carry runs stop on the IRING node when the legs switch
.options method=gear itl1=1000 itl2=1000
.control
@CONTROL@
echo ECPLL_RUN_FINISHED
.endc
.end
