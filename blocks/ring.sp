* ecpll ring oscillator

.subckt ring VCTRL IRING PRESET PRESETB B0 B1 B2 B3 B4 CTR0 CTR1 CTR2 CTR3 CTR4 CTR5 CTR6 CTR7 T0 T1 T2 T3 T4 T5 T6 T7 T8 CKDIV VDD VSS

* bias, V-to-I and centring DAC
Xbias VCTRL IRING PRESET PRESETB CTR0 CTR1 CTR2 CTR3 CTR4 CTR5 CTR6 CTR7 VBP VBN VDD VSS ring_bias $ one bias for all nine stages

* stages, node k driven from node k-1
Xs0 R8 R0 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs1 R0 R1 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs2 R1 R2 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs3 R2 R3 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs4 R3 R4 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs5 R4 R5 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs6 R5 R6 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs7 R6 R7 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop
Xs8 R7 R8 VBP VBN B0 B1 B2 B3 B4 VDD VSS ring_stage $ identical stages, no NAND in the loop

* taps into the combiner
Xt0 R0 T0 VDD VSS ring_tap $ same buffer on every node
Xt1 R1 T1 VDD VSS ring_tap $ same buffer on every node
Xt2 R2 T2 VDD VSS ring_tap $ same buffer on every node
Xt3 R3 T3 VDD VSS ring_tap $ same buffer on every node
Xt4 R4 T4 VDD VSS ring_tap $ same buffer on every node
Xt5 R5 T5 VDD VSS ring_tap $ same buffer on every node
Xt6 R6 T6 VDD VSS ring_tap $ same buffer on every node
Xt7 R7 T7 VDD VSS ring_tap $ same buffer on every node
Xt8 R8 T8 VDD VSS ring_tap $ same buffer on every node

* second buffer on every node
* Tap 0 drives the divider's clock input and the logic's band counter; the others drive a copy
* of the divider's input and the counter's 0.5 fF, so every node carries the same load.
Xa0 R0 CKDIV VDD VSS ring_tap $ to the divider and the band counter
Xa1 R1 D1 VDD VSS ring_tap $ dummy, balances node 1
Xa2 R2 D2 VDD VSS ring_tap $ dummy, balances node 2
Xa3 R3 D3 VDD VSS ring_tap $ dummy, balances node 3
Xa4 R4 D4 VDD VSS ring_tap $ dummy, balances node 4
Xa5 R5 D5 VDD VSS ring_tap $ dummy, balances node 5
Xa6 R6 D6 VDD VSS ring_tap $ dummy, balances node 6
Xa7 R7 D7 VDD VSS ring_tap $ dummy, balances node 7
Xa8 R8 D8 VDD VSS ring_tap $ dummy, balances node 8
Xd1 D1 E1 VDD VSS divider_ckin $ copy of the divider's clock input
Cd1 D1 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE1 E1 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd2 D2 E2 VDD VSS divider_ckin $ copy of the divider's clock input
Cd2 D2 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE2 E2 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd3 D3 E3 VDD VSS divider_ckin $ copy of the divider's clock input
Cd3 D3 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE3 E3 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd4 D4 E4 VDD VSS divider_ckin $ copy of the divider's clock input
Cd4 D4 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE4 E4 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd5 D5 E5 VDD VSS divider_ckin $ copy of the divider's clock input
Cd5 D5 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE5 E5 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd6 D6 E6 VDD VSS divider_ckin $ copy of the divider's clock input
Cd6 D6 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE6 E6 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd7 D7 E7 VDD VSS divider_ckin $ copy of the divider's clock input
Cd7 D7 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE7 E7 VSS {0.15f*wire*cspread} $ the copy's output wire
Xd8 D8 E8 VDD VSS divider_ckin $ copy of the divider's clock input
Cd8 D8 VSS {0.5f*cspread} $ the band counter's input, as on CKDIV
CwE8 E8 VSS {0.15f*wire*cspread} $ the copy's output wire

* wire loads
CwR0 R0 VSS {0.15f*wire*cspread}
CwR1 R1 VSS {0.15f*wire*cspread}
CwR2 R2 VSS {0.15f*wire*cspread}
CwR3 R3 VSS {0.15f*wire*cspread}
CwR4 R4 VSS {0.15f*wire*cspread}
CwR5 R5 VSS {0.15f*wire*cspread}
CwR6 R6 VSS {0.15f*wire*cspread}
CwR7 R7 VSS {0.15f*wire*cspread}
CwR8 R8 VSS {0.15f*wire*cspread}
CwVBN VBN VSS {0.15f*wire*cspread}
CwVBP VBP VSS {0.15f*wire*cspread}
CwD1 D1 VSS {0.15f*wire*cspread}
CwD2 D2 VSS {0.15f*wire*cspread}
CwD3 D3 VSS {0.15f*wire*cspread}
CwD4 D4 VSS {0.15f*wire*cspread}
CwD5 D5 VSS {0.15f*wire*cspread}
CwD6 D6 VSS {0.15f*wire*cspread}
CwD7 D7 VSS {0.15f*wire*cspread}
CwD8 D8 VSS {0.15f*wire*cspread}
.ends ring

* bias lines of the nine stages
.subckt ring_bias VCTRL IRING PRESET PRESETB CTR0 CTR1 CTR2 CTR3 CTR4 CTR5 CTR6 CTR7 VBP VBN VDD VSS
* The static part (fixed and supply) is scaled by CTR and reaches VBM through one 6.6 us filter,
* the fine part (VCTRL) is scaled by the same code at once, so Kvco/f holds over CTR and the
* VCTRL path has no slow pole.
Xvi VCTRL IRING VBS VFP VFN VDD VSS ring_vi $ static master VBS, the two fine diodes
Xdec CTR6 CTR7 TH1 TH3 VDD VSS ring_ctrdec $ upper two bits to three thermometer units
Xl0 CTR0 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=1 $ CTR0, 1 LSB
Xl1 CTR1 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=2 $ CTR1, 2 LSB
Xl2 CTR2 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=4 $ CTR2, 4 LSB
Xl3 CTR3 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=8 $ CTR3, 8 LSB
Xl4 CTR4 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=16 $ CTR4, 16 LSB
Xl5 CTR5 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=32 $ CTR5, 32 LSB
Xl6 TH1 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=64 $ unit 1, CTR6 or CTR7
Xl7 CTR7 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=64 $ unit 2, CTR7
Xl8 TH3 VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=64 $ unit 3, CTR6 and CTR7
Xlf VDD VBS VFP VFN SUM VBM DUMP VDD VSS ring_ctrleg weight=320 $ fixed 320 LSB, always on
Xdac SUM VBM DUMP PRESET PRESETB VBP VBN VDD VSS ring_ctrdac $ filter, master VBM, line diodes

* wire loads
CwSUM SUM VSS {0.15f*wire*cspread}
CwVBM VBM VSS {0.15f*wire*cspread}
CwTH1 TH1 VSS {0.15f*wire*cspread}
CwTH3 TH3 VSS {0.15f*wire*cspread}
.ends ring_bias
