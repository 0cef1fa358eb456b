ecpll pump current at a register code: Icp over VCTRL, UP/DN mismatch seeds and pump noise
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include blocks/cpump.sp
.include benches/lib/stimulus.sp

* kit-device drivers for the switch inputs
.subckt model_drv A Y VDD VSS
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
Np Y A VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=1
.ends

vdd vdd 0 {vdd}
xiref iref vdd 0 bench_iref

* pump code through a driver's resistance
vc0 cs0 0 {vdd*@ICP0@}
rc0 cs0 icp0 {1k*rspread}
vc1s cs1 0 {vdd*@ICP1@}
rc1 cs1 icp1 {1k*rspread}
vc2 cs2 0 {vdd*@ICP2@}
rc2 cs2 icp2 {1k*rspread}
vc3 cs3 0 {vdd*@ICP3@}
rc3 cs3 icp3 {1k*rspread}
vc4 cs4 0 {vdd*@ICP4@}
rc4 cs4 icp4 {1k*rspread}

* VCTRL held; VC1 follows it, so the filter resistor carries no current and adds no noise here
vctrl vctrl 0 dc 0.35 ac 1
evc1 vc1 0 vctrl 0 1
hsense sense 0 vctrl 1

* driver inputs as 0/1 selects scaled to the corner supply, all steered to the dummy node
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
Xdup upin up vdd 0 model_drv
Xdupb upbin upb vdd 0 model_drv
Xddn dnin dn vdd 0 model_drv
Xddnb dnbin dnb vdd 0 model_drv
Xdpre prein preset vdd 0 model_drv
Xdpreb prebin presetb vdd 0 model_drv

xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vdd 0 bias
xpump up upb dn dnb ipump vctrl vc1 preset presetb vmid vdd 0 cpump
* the ring's IRING diode, 16 fins
Nringd iring iring vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=4

* The bias block's off legs need the shunt for an operating point at ff (bias notes).
.options rshunt=1e10 itl1=1000 itl2=1000
* At ss and -40 C the operating point otherwise settles with PRESETB near 0 V, which turns
* the preset gates on and draws VCTRL towards VMID, so the preset drivers' outputs are guessed.
.nodeset v(preset)=0 v(presetb)=@VDD@
.control
set appendwrite

* UP alone, then DN alone
alter vupsel dc 0
alter vupbsel dc 1
dc vctrl @VLOW@ @VHIGH@ @VSTEP@
wrdata up.txt i(vctrl)
alter vupsel dc 1
alter vupbsel dc 0
alter vdnsel dc 0
alter vdnbsel dc 1
dc vctrl @VLOW@ @VHIGH@ @VSTEP@
wrdata dn.txt i(vctrl)

* both on, as during the reset pulse in lock: current noise into VCTRL, up to 100 GHz,
* beyond where the reset pulse's window cuts it
alter vupsel dc 0
alter vupbsel dc 1
alter vctrl dc @VNOISE@
noise v(sense) vctrl dec 10 1k 100g
setplot previous
wrdata noise.txt onoise_spectrum
setplot const

* mismatch seeds: each appends UP alone then DN alone at VNOISE
let seed = 1
while seed <= @SEEDS@
  setseed $&seed
@ALTERS@
  alter vupsel dc 0
  alter vupbsel dc 1
  alter vdnsel dc 1
  alter vdnbsel dc 0
  dc vctrl @VNOISE@ @VNOISE@ 0.01
  wrdata seeds_up.txt i(vctrl)
  alter vupsel dc 1
  alter vupbsel dc 0
  alter vdnsel dc 0
  alter vdnbsel dc 1
  dc vctrl @VNOISE@ @VNOISE@ 0.01
  wrdata seeds_dn.txt i(vctrl)
  let seed = seed + 1
end
echo ECPLL_RUN_FINISHED
.endc
.end
