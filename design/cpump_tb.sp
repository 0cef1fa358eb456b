cpump pulses into the loop filter and VMID preset
.include header.spice
.include cells.spice
.include blocks/cpump.sp

* kit-device drivers for the switch inputs
.subckt cpump_drv A Y VDD VSS
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
Np Y A VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=1
.ends

.param tup=@TUP@ tdn=@TDN@ tedge=20p period=10n start=320n

vdd vdd 0 {vdd}
ipump ipump 0 @IPUMP@
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid {1k*rspread}

* loop filter, with an ammeter at the pump output
vmeas vctrl vf 0
r1 vf vc1 {11k*rspread}
c1 vc1 0 {42p*cspread}
c2 vf 0 {1.3p*cspread}

* PRESET high from 2 ns to 302 ns
vprein prein 0 pwl(0 {vdd} 2n {vdd} 2.02n 0 302n 0 302.02n {vdd})
vprebin prebin 0 pwl(0 0 2n 0 2.02n {vdd} 302n {vdd} 302.02n 0)

* UP and DN end together, as after a PFD reset
vupin upin 0 pulse({vdd} 0 {start} {tedge} {tedge} {tup} {period})
vupbin upbin 0 pulse(0 {vdd} {start} {tedge} {tedge} {tup} {period})
vdnin dnin 0 pulse({vdd} 0 {start+tup-tdn} {tedge} {tedge} {tdn} {period})
vdnbin dnbin 0 pulse(0 {vdd} {start+tup-tdn} {tedge} {tedge} {tdn} {period})

Xdup upin up vdd 0 cpump_drv
Xdupb upbin upb vdd 0 cpump_drv
Xddn dnin dn vdd 0 cpump_drv
Xddnb dnbin dnb vdd 0 cpump_drv
Xdpre prein preset vdd 0 cpump_drv
Xdpreb prebin presetb vdd 0 cpump_drv

Xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdd 0 cpump

* start away from VMID to see the preset
.ic v(vf)=0.2 v(vctrl)=0.2 v(vc1)=0.2

.control
option method=trap
tran 1p 420n 0 @TMAX@
wrdata tran.txt v(vctrl) v(vc1) v(vmid) i(vmeas) v(up) v(dn) v(xpump.dummy) v(xpump.ng) i(vdd)
echo ECPLL_RUN_FINISHED
.endc
.end
