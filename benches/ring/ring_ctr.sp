ring centring DAC, operating point of the ring's bias at every CTR code
.include header.spice
.include cells.spice
.include blocks/ring.sp

* supply and bias
Vdd vdd 0 {vdd}
* The bias block's 20 uA sink is a plain current source here, and every node has 100 Mohm to
* ground: with the bench's own mirror and 1 Gohm the DC sweep lost its operating point at ss.
Iring iring 0 {20u/rspread}
Vctrl vctrl 0 @VCTRL@
* CTR bits from one swept code, each through driver resistance
Vcode code 0 0
Bc0 cs0 0 V = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Rc0 cs0 ctr0 {1k*rspread}
Bc1 cs1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Rc1 cs1 ctr1 {1k*rspread}
Bc2 cs2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Rc2 cs2 ctr2 {1k*rspread}
Bc3 cs3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Rc3 cs3 ctr3 {1k*rspread}
Bc4 cs4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Rc4 cs4 ctr4 {1k*rspread}
Bc5 cs5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rc5 cs5 ctr5 {1k*rspread}
Bc6 cs6 0 V = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
Rc6 cs6 ctr6 {1k*rspread}
Bc7 cs7 0 V = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
Rc7 cs7 ctr7 {1k*rspread}

Xbias vctrl iring 0 vdd ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vdd 0 ring_bias

* one starve device of each kind on the bias lines, drains at VDD/2, reads the stage current
Nsn sn vbn 0 0 nmos_lvt l=40n nfin=4 nf=1 m=192
Vsn hdd sn 0
Nsp sp vbp vdd vdd pmos_lvt l=40n nfin=4 nf=1 m=192
Vsp sp hss 0
Vh hdd 0 {vdd/2}
Vl hss 0 {vdd/2}

.nodeset v(iring)=0.35 v(xbias.vbm)=0.37 v(vbn)=0.37 v(vbp)=0.29 v(xbias.xdac.vbq)=0.32
.options rshunt=1e8 itl1=1000 itl2=@ITL2@
.control
save vsn#branch vsp#branch
dc vcode 0 255 1
wrdata ring_ctr.txt i(vsn) i(vsp)
echo ECPLL_RUN_FINISHED
.endc
.end
