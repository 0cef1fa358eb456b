cpump static currents over VCTRL
.include header.spice
.include cells.spice
.include blocks/cpump.sp

* kit-device drivers for the switch inputs
.subckt cpump_drv A Y VDD VSS
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
Np Y A VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=1
.ends

vdd vdd 0 {vdd}
ipump ipump 0 @IPUMP@
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid {1k*rspread}

* VCTRL and VC1 forced, so the preset switches see the full VCTRL - VMID
vctrl vctrl 0 0.35
vc1 vc1 0 0.35

* driver inputs as 0/1 selects scaled to the corner supply
vupsel upsel 0 1
vupbsel upbsel 0 0
vdnsel dnsel 0 1
vdnbsel dnbsel 0 0
eupin upin 0 upsel 0 {vdd}
eupbin upbin 0 upbsel 0 {vdd}
ednin dnin 0 dnsel 0 {vdd}
ednbin dnbin 0 dnbsel 0 {vdd}
vprein prein 0 {vdd}
vprebin prebin 0 0
Xdup upin up vdd 0 cpump_drv
Xdupb upbin upb vdd 0 cpump_drv
Xddn dnin dn vdd 0 cpump_drv
Xddnb dnbin dnb vdd 0 cpump_drv
Xdpre prein preset vdd 0 cpump_drv
Xdpreb prebin presetb vdd 0 cpump_drv

Xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdd 0 cpump

.control
* both steered to the dummy node
dc vctrl 0.1 0.6 0.01
wrdata idle.txt i(vctrl) i(vc1) i(vmidsrc) i(vdd) v(xpump.ng) v(xpump.dummy) v(xpump.xreplica.x) v(ipump)

* UP on
alter vupsel dc 0
alter vupbsel dc 1
dc vctrl 0.1 0.6 0.01
wrdata up.txt i(vctrl) v(xpump.ng)

* DN on
alter vupsel dc 1
alter vupbsel dc 0
alter vdnsel dc 0
alter vdnbsel dc 1
dc vctrl 0.1 0.6 0.01
wrdata dn.txt i(vctrl) v(xpump.ng)
echo ECPLL_RUN_FINISHED
.endc
.end
