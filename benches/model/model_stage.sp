ecpll ring stage noise: short-circuit current noise of one stage at points of the cycle
.include header.spice
.include cells.spice

* One ring stage on its own, band code as in the ring, bias lines held at the ring's operating
* point. Its input (ring node 8) and output (ring node 0) are held at each point of the cycle,
* and the output current is sensed. With both ends held, the rest of the ring adds nothing.
vdd vdd 0 {vdd}
vbp vbp 0 @VBP@
vbn vbn 0 @VBN@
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
vin r8 0 dc 0 ac 1
vout r0 0 {vdd}
hsense sense 0 vout 1
xstage r8 r0 vbp vbn b0 b1 b2 b3 b4 vdd 0 ring_stage

.control
set appendwrite
compose vins values @VIN@
compose vouts values @VOUT@
let k = 0
while k < length(vins)
  let x = vins[k]
  let y = vouts[k]
  alter vin dc = $&x
  alter vout dc = $&y
  op
  print vout#branch
  noise v(sense) vin dec 10 1k 1g
  setplot previous
  wrdata stage.txt onoise_spectrum
  setplot const
  let k = k + 1
end
echo ECPLL_RUN_FINISHED
.endc
.end
