cpump UP/DN mismatch over fixed seeds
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
* seeds 1 to 20, threshold offset of 25 mV/sqrt(fins) sigma on every device
* every seed appends three rows (VCTRL 0.20, 0.35, 0.50 V) to up.txt and dn.txt
set appendwrite
let seed = 1
while seed <= 20
  setseed $&seed
  alter @n.xpump.xcore.nref[delvtrand] = 0.025 / sqrt(256) * sgauss(0)
  alter @n.xpump.xcore.nsrc[delvtrand] = 0.025 / sqrt(256) * sgauss(0)
  alter @n.xpump.xcore.nupon[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xcore.nupoff[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xcore.ndnon[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xcore.ndnoff[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xcore.nsnk[delvtrand] = 0.025 / sqrt(256) * sgauss(0)
  alter @n.xpump.xreplica.nrsrc[delvtrand] = 0.025 / sqrt(128) * sgauss(0)
  alter @n.xpump.xreplica.nrup[delvtrand] = 0.025 / sqrt(8) * sgauss(0)
  alter @n.xpump.xreplica.nrdn[delvtrand] = 0.025 / sqrt(8) * sgauss(0)
  alter @n.xpump.xreplica.nrsnk[delvtrand] = 0.025 / sqrt(128) * sgauss(0)
  alter @n.xpump.xreplica.nbase[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.ndiode[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nptail[delvtrand] = 0.025 / sqrt(128) * sgauss(0)
  alter @n.xpump.xreplica.npa[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.npb[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.npmirror[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.npfold[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nbiasp[delvtrand] = 0.025 / sqrt(64) * sgauss(0)
  alter @n.xpump.xreplica.nbias[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nntail[delvtrand] = 0.025 / sqrt(64) * sgauss(0)
  alter @n.xpump.xreplica.nna[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.namirror[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nafold[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nnb[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nnmirror[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xreplica.nnfold[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xfollower.nn1[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.nn2[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.np3[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.np4[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.nntail[delvtrand] = 0.025 / sqrt(32) * sgauss(0)
  alter @n.xpump.xfollower.np1[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.np2[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.nn3[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.nn4[delvtrand] = 0.025 / sqrt(16) * sgauss(0)
  alter @n.xpump.xfollower.nptail[delvtrand] = 0.025 / sqrt(64) * sgauss(0)
  alter @n.xpump.xpresetctrl.nn[delvtrand] = 0.025 / sqrt(48) * sgauss(0)
  alter @n.xpump.xpresetctrl.np[delvtrand] = 0.025 / sqrt(48) * sgauss(0)
  alter @n.xpump.xpresetc1.nn[delvtrand] = 0.025 / sqrt(48) * sgauss(0)
  alter @n.xpump.xpresetc1.np[delvtrand] = 0.025 / sqrt(48) * sgauss(0)

  alter vupsel dc 0
  alter vupbsel dc 1
  alter vdnsel dc 1
  alter vdnbsel dc 0
  dc vctrl 0.2 0.5 0.15
  wrdata up.txt i(vctrl)

  alter vupsel dc 1
  alter vupbsel dc 0
  alter vdnsel dc 0
  alter vdnbsel dc 1
  dc vctrl 0.2 0.5 0.15
  wrdata dn.txt i(vctrl)

  let seed = seed + 1
end
echo ECPLL_RUN_FINISHED
.endc
.end
