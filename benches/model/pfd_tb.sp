pfd transfer: UP and DN widths and PERR against the FB offset
.include header.spice
.include cells.spice
.include blocks/pfd.sp

.param offset=0
.param period=10n
.param start=2n

* supplies, the drivers apart so that the block power is read alone
Vpfd vpfd 0 {vdd}
Vdrv vdrv 0 {vdd}

* REF and FB drivers, inverted 20 ps ramps into kit inverters
Vref refsrc 0 PULSE({vdd} 0 {start} 20p 20p {period/2-20p} {period})
Vfb fbsrc 0 PULSE({vdd} 0 {start+offset} 20p 20p {period/2-20p} {period})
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

.options method=trap
.control
foreach value @OFFSETS@
  alterparam offset = $value
  reset
  tran 0.5p @STOP@ 0 @STEP@
  wrdata out_$value v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(perr) i(vpfd)
end
echo ECPLL_RUN_FINISHED
.endc
.end
