pfd PERR window: the FB offset moves each REF cycle, UP and DN widths against PERR
.include header.spice
.include cells.spice
.include blocks/pfd.sp

* supplies, the drivers apart as in the transfer bench
Vpfd vpfd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF and FB drivers, inverted 20 ps ramps into kit inverters; FB edges from a list
Vref refsrc 0 PULSE({vdd} 0 @START@ 20p 20p 4.98n 10n)
Vfb fbsrc 0 PWL(@FB_PWL@)
Nrefn ref refsrc 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
Nrefp ref refsrc vdrv vdrv pmos_lvt l=20n nfin=2 nf=1 m=1
Nfbn fb fbsrc 0 0 nmos_lvt l=20n nfin=2 nf=1 m=1
Nfbp fb fbsrc vdrv vdrv pmos_lvt l=20n nfin=2 nf=1 m=1
Cref ref 0 {0.15f*wire*cspread}
Cfb fb 0 {0.15f*wire*cspread}

Xpfd ref fb vpfd up upb dn dnb perr vpfd 0 pfd

* pump switch gates and their wires, a flip-flop input on PERR
Cup up 0 {1f*cspread+0.15f*wire*cspread}
Cupb upb 0 {1f*cspread+0.15f*wire*cspread}
Cdn dn 0 {1f*cspread+0.15f*wire*cspread}
Cdnb dnb 0 {1f*cspread+0.15f*wire*cspread}
Cperr perr 0 {0.5f*cspread+0.15f*wire*cspread}

* at ss and -40 C the operating point needs more iterations and rshunt, as in the loop decks
.options method=trap itl1=1000 itl2=1000 rshunt=1e9
.control
tran 1p @STOP@ 0 @STEP@
wrdata window.txt v(ref) v(up) v(dn) v(perr)
echo ECPLL_RUN_FINISHED
.endc
.end
