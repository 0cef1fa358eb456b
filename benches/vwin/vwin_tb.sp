vwin transient: REF-sampled decisions on a VCTRL staircase, kickback into the filter, power
.include header.spice
.include cells.spice
.include blocks/vwin.sp

* block supply apart from the drivers, so its power is read alone
Vvw vvw 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF from a 20 ps ramp through a two-fin inverter
Vref refsrc 0 PULSE({vdd} 0 2n 20p 20p {5n-20p} 10n)
Nrefn ref refsrc 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
Nrefp ref refsrc vdrv vdrv pmos_lvt l=20n nfin=2 nf=1 m=1
Cref ref 0 {0.15f*wire*cspread}

* VCTRL staircase through 100 ohm into the loop filter; Vkick reads the current into the pin
Vstair stair 0 PWL(@STAIRCASE@)
Rsrc stair vctrl {100*rspread}
Xlpf vctrl vc1 0 lpf
Vkick vctrl vpin 0

Xv vpin ref vhi vlo vvw 0 vwin

* each output drives one logic input and its wire
Nhn hin vhi 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
Nhp hin vhi vdrv vdrv pmos_lvt l=20n nfin=2 nf=1 m=1
Nln lin vlo 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
Nlp lin vlo vdrv vdrv pmos_lvt l=20n nfin=2 nf=1 m=1
Chi vhi 0 {0.15f*wire*cspread}
Clo vlo 0 {0.15f*wire*cspread}
Chin hin 0 {0.15f*wire*cspread}
Clin lin 0 {0.15f*wire*cspread}

* the output flip-flops hold no defined state before the first REF edge
.ic v(vhi)=0 v(xv.hqb)={vdd} v(vlo)=0 v(xv.lqb)={vdd} v(vc1)=0.35 v(vctrl)=0.35

.options method=trap
.control
tran 0.5p @STOP@ 0 2p
wrdata vwin_tb.txt v(ref) v(vctrl) v(vhi) v(vlo) i(vvw) i(vkick)
echo ECPLL_RUN_FINISHED
.endc
.end
