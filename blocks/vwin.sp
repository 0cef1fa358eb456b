* vwin: VCTRL window comparator, VHI above 0.6 VDD and VLO below 0.4 VDD, sampled on the REF rising edge

.subckt vwin VCTRL REF VHI VLO VDD VSS
* ladder taps and the comparator bias
Xbias thh thl pb VDD VSS vwin_bias      $ 1 uA ladder, 0.5 uA bias diode

* REF buffer, one small gate on REF
Xref1 REF refb VDD VSS vwin_inv          $ one-fin gate, the only load on REF
Xref2 refb ck VDD VSS vwin_inv           $ drives the four clock inputs of the flip-flops

* VCTRL above the upper tap
Xcmph VCTRL thh hc pb VDD VSS vwin_comp   $ VCTRL on the true input, so hc falls when VCTRL is high
Xsqh hc hd VDD VSS vwin_inv               $ squares the slow second-stage edge for the flip-flop

* VCTRL below the lower tap
Xcmpl thl VCTRL lc pb VDD VSS vwin_comp   $ inputs swapped, so lc falls when VCTRL is low
Xsql lc ld VDD VSS vwin_inv

* output flip-flops on the REF rising edge, six-gate edge-triggered type
Xh1 h4 h2 h1 VDD VSS vwin_nand2          $ one-fin gates are enough at 100 MHz
Xh2 h1 ck h2 VDD VSS vwin_nand2
Xh3 h2 ck h4 h3 VDD VSS vwin_nand3
Xh4 h3 hd h4 VDD VSS vwin_nand2
Xh5 h2 hqb VHI VDD VSS vwin_nand2
Xh6 VHI h3 hqb VDD VSS vwin_nand2

Xl1 l4 l2 l1 VDD VSS vwin_nand2
Xl2 l1 ck l2 VDD VSS vwin_nand2
Xl3 l2 ck l4 l3 VDD VSS vwin_nand3
Xl4 l3 ld l4 VDD VSS vwin_nand2
Xl5 l2 lqb VLO VDD VSS vwin_nand2
Xl6 VLO l3 lqb VDD VSS vwin_nand2

* wire loads
Cthh thh VSS {0.15f*wire*cspread}
Cthl thl VSS {0.15f*wire*cspread}
Cpb pb VSS {0.15f*wire*cspread}
Crefb refb VSS {0.15f*wire*cspread}
Cck ck VSS {0.15f*wire*cspread}
Chc hc VSS {0.15f*wire*cspread}
Chd hd VSS {0.15f*wire*cspread}
Clc lc VSS {0.15f*wire*cspread}
Cld ld VSS {0.15f*wire*cspread}
Ch1 h1 VSS {0.15f*wire*cspread}
Ch2 h2 VSS {0.15f*wire*cspread}
Ch3 h3 VSS {0.15f*wire*cspread}
Ch4 h4 VSS {0.15f*wire*cspread}
Chqb hqb VSS {0.15f*wire*cspread}
Cl1 l1 VSS {0.15f*wire*cspread}
Cl2 l2 VSS {0.15f*wire*cspread}
Cl3 l3 VSS {0.15f*wire*cspread}
Cl4 l4 VSS {0.15f*wire*cspread}
Clqb lqb VSS {0.15f*wire*cspread}
CWvctrl VCTRL VSS {0.15f*wire*cspread}
CWref REF VSS {0.15f*wire*cspread}
.ends vwin
