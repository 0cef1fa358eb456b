vwin static thresholds: VCTRL swept with REF low, on the nominal block or one mismatch copy
.include header.spice
.include cells.spice
.include blocks/vwin.sp
@MISMATCH@

Vvw vvw 0 {vdd}
Vref ref 0 0
Vctrl vctrl 0 0.35
Xdut vctrl ref vhi vlo vvw 0 @CELL@

@OPTIONS@

.control
dc Vctrl 0.15 0.55 @STEP@
wrdata vwin_dc.txt v(xdut.hd) v(xdut.ld)
echo ECPLL_RUN_FINISHED
.endc
.end
