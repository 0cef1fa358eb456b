ring stage and tap buffer edge delay under threshold mismatch
.include header.spice
.include cells.spice
.include blocks/ring.sp

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd bref {20u/rspread}
Nref bref bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Nsink iring bref 0 0 nmos_lvt l=40n nfin=4 nf=1 m=2
Cref bref 0 {0.15f*wire*cspread}
Vctrl vctrl 0 {@VCTRL@}
Vc7 ctr7 0 {vdd}
Vc0 ctr0 0 0
Vc1 ctr1 0 0
Vc2 ctr2 0 0
Vc3 ctr3 0 0
Vc4 ctr4 0 0
Vc5 ctr5 0 0
Vc6 ctr6 0 0
Xbias vctrl iring 0 vdd ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 vbp vbn vdd 0 ring_bias $ CTR at mid-scale

* band code
Vb0 b0 0 {@B0@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb3 b3 0 {@B3@*vdd}
Vb4 b4 0 {@B4@*vdd}

* input edge, 20 ps ramps into a kit-device inverter sized for 21 shaping stages
Vin src 0 pwl(0 0 100p 0 120p {vdd} 1.6n {vdd} 1.62n 0)
Nin1 drv src 0 0 nmos_lvt l=20n nfin=4 nf=1 m=24
Nin2 drv src vdd vdd pmos_lvt l=20n nfin=4 nf=1 m=24

* one chain per seed: shaping stage, stage under test, next stage, taps
@CHAINS@

.control
option method=trap
tran 1p 3.2n
wrdata ring_mismatch.txt @VECTORS@
echo ECPLL_RUN_FINISHED
.endc
.end
