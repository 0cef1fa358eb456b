Divider testbench: CK at one frequency, one ratio, two reset releases at set phases
.include header.spice
.include cells.spice
.include blocks/divider.sp

.param period={1/@FREQ@}
.param ratio=@RATIO@
.param trel1={(ceil(5n/period)+@PHASE1@)*period}
.param tlow2={trel1+(4*ratio+0.5)*period}
.param trel2={trel1+(4*ratio+4+@PHASE2@-@PHASE1@)*period}
.param tstop={trel2+4*ratio*period+2n}

* bench supply, kept apart from the divider supply for the power figure
VBENCH vbench 0 {vdd}
VDIV vdiv 0 {vdd}

* clock source with 20 ps edges through a kit inverter, standing in for the ring tap buffer
VCKS cks 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
NCKDN ck cks 0 0 nmos_lvt l=20n nfin=4 nf=1 m=1
NCKDP ck cks vbench vbench pmos_lvt l=20n nfin=4 nf=1 m=1
CCK ck 0 {0.15f*wire*cspread}

* reset from the logic, inverted by its driver
* PHASE1 and PHASE2 place the RSTB rising edges in the source period, and the CK pin rises at phase 0.5.
VRSS rsts 0 pwl(0 {vdd} {trel1} {vdd} {trel1+20p} 0 {tlow2} 0 {tlow2+20p} {vdd} {trel2} {vdd} {trel2+20p} 0)
NRSDN rstb rsts 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
NRSDP rstb rsts vbench vbench pmos_lvt l=20n nfin=2 nf=1 m=1
CRSTB rstb 0 {0.15f*wire*cspread}

* ratio select, static
VNSEL0 nsel0 0 {@NSEL0@*vdd}
VNSEL1 nsel1 0 {@NSEL1@*vdd}

XDUT ck rstb nsel0 nsel1 fb vdiv 0 divider

* PFD input and its wire
CFB fb 0 {1f*cspread}
CFBW fb 0 {0.15f*wire*cspread}

.options method=trap
.tran 0.5p {tstop} 0 @TMAX@

.control
run
wrdata divider_tb.txt v(ck) v(rstb) v(fb) i(vdiv)
echo ECPLL_RUN_FINISHED
.endc
.end
