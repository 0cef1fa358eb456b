ecpll ring bias noise: both lines as one output, referred to VCTRL
.include header.spice
.include cells.spice
.include blocks/bias.sp
.include benches/lib/stimulus.sp

@RING_PROBE@

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
xiref iref vdd 0 bench_iref

* band bits through a driver's resistance
vb0 bs0 0 @B0@
rb0 bs0 b0 {1k*rspread}
vb1 bs1 0 @B1@
rb1 bs1 b1 {1k*rspread}
vb2 bs2 0 @B2@
rb2 bs2 b2 {1k*rspread}
vb3 bs3 0 @B3@
rb3 bs3 b3 {1k*rspread}
vb4 bs4 0 @B4@
rb4 bs4 b4 {1k*rspread}

* VCTRL straight from the source, so the bias noise is referred to it
vctrl vctrl 0 dc @VCTRL@ ac 1

xbias iref 0 0 0 0 0 ipump iring vmid vdd 0 bias
* centring code at mid-scale (128) through driver resistance
vc0 cs0 0 0
rc0 cs0 ctr0 {1k*rspread}
vc1 cs1 0 0
rc1 cs1 ctr1 {1k*rspread}
vc2 cs2 0 0
rc2 cs2 ctr2 {1k*rspread}
vc3 cs3 0 0
rc3 cs3 ctr3 {1k*rspread}
vc4 cs4 0 0
rc4 cs4 ctr4 {1k*rspread}
vc5 cs5 0 0
rc5 cs5 ctr5 {1k*rspread}
vc6 cs6 0 0
rc6 cs6 ctr6 {1k*rspread}
vc7 cs7 0 {vdd}
rc7 cs7 ctr7 {1k*rspread}

xring vctrl iring 0 vddr b0 b1 b2 b3 b4 ctr0 ctr1 ctr2 ctr3 ctr4 ctr5 ctr6 ctr7 t0 t1 t2 t3 t4 t5 t6 t7 t8 ckr vddr 0 r0 r8 vbp vbn ring_probe
Npumpd ipump ipump vdd vdd pmos_lvt l=20n nfin=4 nf=1 m=1
ct0 t0 0 {7.3f*cspread}
ct1 t1 0 {7.3f*cspread}
ct2 t2 0 {7.3f*cspread}
ct3 t3 0 {7.3f*cspread}
ct4 t4 0 {7.3f*cspread}
ct5 t5 0 {7.3f*cspread}
ct6 t6 0 {7.3f*cspread}
ct7 t7 0 {7.3f*cspread}
ct8 t8 0 {7.3f*cspread}
* CKDIV drives the divider's clock input and the band counter's 0.5 fF, as in the loop
xckin ckr ckrb vddr 0 divider_ckin
cckr ckr 0 {0.5f*cspread}
cckrb ckrb 0 {0.15f*wire*cspread}

* ring nodes 8 and 0 held, as in the stage noise deck
vin r8 0 0
vout r0 0 {vdd}

* Replicas of one stage, the PMOS path (input low) and the NMOS path (input high), drain at
* VDD/2. They sit on copies of VBP and VBN, so they neither load the lines nor add noise,
* and give each line's gain on the stage current.
ecpbp rbp0 0 vbp 0 1
vdbp rbp rbp0 dc 0 ac 0
ecpbn rbn0 0 vbn 0 1
vdbn rbn rbn0 dc 0 ac 0
vrpin rpin 0 0
vrnin rnin 0 {vdd}
vrpout rpout 0 {vdd/2}
vrnout rnout 0 {vdd/2}
xrepp rpin rpout rbp rbn 0 0 0 0 0 vddr 0 ring_stage
xrepn rnin rnout rbp rbn 0 0 0 0 0 vddr 0 ring_stage

* Relative change of the stage current caused by both lines together, the mean of the PMOS
* and NMOS parts, since a starved stage's rising and falling delays are about equal. The
* gains are set from the replicas before the noise run.
eprn probe_n 0 vbn 0 0
eprp probe probe_n vbp 0 0

* Ring nodes guessed at alternate rails from the held R0. Without the guesses each operating
* point failed gmin stepping and took source stepping, five times the CPU.
.nodeset v(xring.r1)=0 v(xring.r2)={vdd} v(xring.r3)=0 v(xring.r4)={vdd} v(xring.r5)=0
+ v(xring.r6)={vdd} v(xring.r7)=0
.options rshunt=1e9 itl1=1000 itl2=1000
.control
op
let ip_op = vrpout#branch
let in_op = vrnout#branch
wrdata bias_op.txt v(vbp) v(vbn)
setplot const
let ip = op1.ip_op
let in = op1.in_op

* each line's gain on the stage current (relative, per volt of the line), and each line's
* transfer from VCTRL
alter vctrl acmag = 0
alter vdbp acmag = 1
alter vdbn acmag = 1
ac lin 1 1k 1k
let kp = real(vrpout#branch) / const.ip
let kn = real(vrnout#branch) / const.in
setplot const
alter vdbp acmag = 0
alter vdbn acmag = 0
alter vctrl acmag = 1
ac lin 1 1k 1k
let hvbp = real(v(vbp))
let hvbn = real(v(vbn))
wrdata bias_gains.txt const.ip ac1.kp const.in ac1.kn hvbp hvbn
setplot const

* the mean of the two relative parts as one output, its noise referred to VCTRL
let gp = 0.5 * ac1.kp
let gn = 0.5 * ac1.kn
alter @eprp[gain] = $&gp
alter @eprn[gain] = $&gn
noise v(probe) vctrl dec 10 1k 1g
setplot previous
wrdata bias.txt inoise_spectrum
echo ECPLL_RUN_FINISHED
.endc
.end
