* pfd: nine-NAND phase-frequency detector with delayed reset and PERR window flip-flops

.subckt pfd REF FB RSTB UP UPB DN DNB PERR VDD VSS

* input buffers, the core fires on the falling edge of refn and fbn
Xrefin REF refn VDD VSS pfd_inv          $ unit inverter, one gate of load on REF
Xfbin FB fbn VDD VSS pfd_inv             $ same as REF so both paths match
Xrefck REF refck VDD VSS pfd_inv         $ own clock buffer for the PERR retiming, so refn and fbn see equal loads
Xfbck FB fbck VDD VSS pfd_inv            $ dummy, matches the load on FB to that on REF

* reference side
Xra refn upn ra VDD VSS pfd_nand2        $ input gate
Xrl ra rc rl VDD VSS pfd_nand2           $ latch
Xrc rl rstd rc VDD VSS pfd_nand2         $ latch, cleared by the delayed reset
Xru ra rl rstd upn VDD VSS pfd_nand3     $ UP, active low

* feedback side
Xfa fbn dnn fa VDD VSS pfd_nand2         $ same cells as the reference side
Xfl fa fc fl VDD VSS pfd_nand2
Xfc fl rstd fc VDD VSS pfd_nand2
Xfd fa fl rstd dnn VDD VSS pfd_nand3

* Reset and its delay. RSTB low holds the reset, so UP and DN stay off while the divider is
* held and FB is low.
Xrst1 ra rl fa fl rst VDD VSS pfd_nand4   $ two gates in parallel with mirrored input order, so that ra and fa
Xrst2 fa fl ra rl rst VDD VSS pfd_nand4   $ see the same stack positions and load
Xrd1 rst RSTB rst1 VDD VSS pfd_dlyrst    $ two long-channel stages stretch the reset to about 80 ps
Xrd2 rst1 rstd VDD VSS pfd_dly            $ even count keeps the reset active low

* outputs, each complement through a pass gate matched to the inverter
Xup upn UP VDD VSS pfd_inv               $ two fins for the switch gate load
Xupb upn UPB VDD VSS pfd_pass            $ one-fin pass gate, delay matched to Xup
Xdn dnn DN VDD VSS pfd_inv
Xdnb dnn DNB VDD VSS pfd_pass

* Window clocks. A chain of plain gates alone moved the window from 145 ps (ff) to 285 ps (ss).
* A stage starved by a device biased near threshold runs the other way, because that current
* rises with temperature, and with four plain stages it holds the window near 190 ps.
Xwr1 refn wr1 VDD VSS pfd_dly            $ same first stage as before, so refn and fbn keep their load
Xwr2 wr1 vb wr2 VDD VSS pfd_starve       $ slow falling edge, set by the current of its bias device
Xwr3 wr2 wr3 VDD VSS pfd_dly
Xwr4 wr3 wr4 VDD VSS pfd_dly
Xwr5 wr4 upclk VDD VSS pfd_dly           $ odd count, so upclk rises with REF
Xwf1 fbn wf1 VDD VSS pfd_dly
Xwf2 wf1 vb wf2 VDD VSS pfd_starve
Xwf3 wf2 wf3 VDD VSS pfd_dly
Xwf4 wf3 wf4 VDD VSS pfd_dly
Xwf5 wf4 dnclk VDD VSS pfd_dly

* window bias, a fixed fraction of VDD shared by both chains
Rvb1 VDD vb {1.3e6*rspread}              $ with Rvb2 sets VB to 0.35 VDD, 0.35 uA from the supply
Rvb2 vb VSS {0.7e6*rspread}              $ the ratio alone sets VB, so rspread does not move it
Cvb vb VSS {20f*cspread}                 $ holds VB against the kick of each starved edge

* window flip-flops, Q low when the pulse outlasted the window
Xupff upn upclk upok upokn VDD VSS pfd_dff
Xdnff dnn dnclk dnok dnokn VDD VSS pfd_dff
Xlate upok dnok late VDD VSS pfd_nand2   $ high when either pulse was long

* PERR is retimed on the falling edge of REF so that it never moves near a REF rising edge
Xperr late refck PERR perrn VDD VSS pfd_dff

* wire loads
Crefn refn VSS {0.15f*wire*cspread}
Cfbn fbn VSS {0.15f*wire*cspread}
Crefck refck VSS {0.15f*wire*cspread}
Cfbck fbck VSS {0.15f*wire*cspread}
Cra ra VSS {0.15f*wire*cspread}
Crl rl VSS {0.15f*wire*cspread}
Crc rc VSS {0.15f*wire*cspread}
Cupn upn VSS {0.15f*wire*cspread}
Cfa fa VSS {0.15f*wire*cspread}
Cfl fl VSS {0.15f*wire*cspread}
Cfc fc VSS {0.15f*wire*cspread}
Cdnn dnn VSS {0.15f*wire*cspread}
Crst rst VSS {0.15f*wire*cspread}
Crst1 rst1 VSS {0.15f*wire*cspread}
Crstd rstd VSS {0.15f*wire*cspread}
Cwr1 wr1 VSS {0.15f*wire*cspread}
Cwr2 wr2 VSS {0.15f*wire*cspread}
Cwr3 wr3 VSS {0.15f*wire*cspread}
Cwr4 wr4 VSS {0.15f*wire*cspread}
Cupclk upclk VSS {0.15f*wire*cspread}
Cwf1 wf1 VSS {0.15f*wire*cspread}
Cwf2 wf2 VSS {0.15f*wire*cspread}
Cwf3 wf3 VSS {0.15f*wire*cspread}
Cwf4 wf4 VSS {0.15f*wire*cspread}
Cdnclk dnclk VSS {0.15f*wire*cspread}
Cupok upok VSS {0.15f*wire*cspread}
Cupokn upokn VSS {0.15f*wire*cspread}
Cdnok dnok VSS {0.15f*wire*cspread}
Cdnokn dnokn VSS {0.15f*wire*cspread}
Clate late VSS {0.15f*wire*cspread}
Cperrn perrn VSS {0.15f*wire*cspread}

.ends pfd
