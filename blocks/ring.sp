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
* The DAC copies the master VBM, so CTR scales the fine part with the rest and Kvco/f holds.
Xvi VCTRL IRING PRESET PRESETB VBM VDD VSS ring_vi $ master VBM, all parts of the bias current
Xdec CTR6 CTR7 TH1 TH3 VDD VSS ring_ctrdec $ upper two bits to three thermometer units
Xf0 CTR0 G0 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf1 CTR1 G1 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf2 CTR2 G2 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf3 CTR3 G3 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf4 CTR4 G4 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf5 CTR5 G5 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf6 TH1 G6 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf7 CTR7 G7 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xf8 TH3 G8 PRESET PRESETB VDD VSS ring_ctrlpf $ one low-pass a DAC line, bypassed while PRESET is on
Xdac VBM G0 G1 G2 G3 G4 G5 G6 G7 G8 VBP VBN VDD VSS ring_ctrdac $ 320 + CTR LSB, 448 at mid-scale

* wire loads
CwVBM VBM VSS {0.15f*wire*cspread}
CwTH1 TH1 VSS {0.15f*wire*cspread}
CwTH3 TH3 VSS {0.15f*wire*cspread}
CwG0 G0 VSS {0.15f*wire*cspread}
CwG1 G1 VSS {0.15f*wire*cspread}
CwG2 G2 VSS {0.15f*wire*cspread}
CwG3 G3 VSS {0.15f*wire*cspread}
CwG4 G4 VSS {0.15f*wire*cspread}
CwG5 G5 VSS {0.15f*wire*cspread}
CwG6 G6 VSS {0.15f*wire*cspread}
CwG7 G7 VSS {0.15f*wire*cspread}
CwG8 G8 VSS {0.15f*wire*cspread}
.ends ring_bias
