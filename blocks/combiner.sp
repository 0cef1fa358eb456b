* combiner: nine edge gates and a balanced NAND3/NOR3 merge into CKC

.subckt combiner T0 T1 T2 T3 T4 T5 T6 T7 T8 CKC VDD VSS

* edge gates
* Gate k is low while T(k) and T(k+1) are both high. Every tap drives input A of its own gate and input B of
* the previous one, so all nine taps carry the same load.
XE0 T0 T1 E0 VDD VSS combiner_nand2 $ 48-fin inputs for threshold matching
XE1 T1 T2 E1 VDD VSS combiner_nand2 $ same as XE0
XE2 T2 T3 E2 VDD VSS combiner_nand2 $ same as XE0
XE3 T3 T4 E3 VDD VSS combiner_nand2 $ same as XE0
XE4 T4 T5 E4 VDD VSS combiner_nand2 $ same as XE0
XE5 T5 T6 E5 VDD VSS combiner_nand2 $ same as XE0
XE6 T6 T7 E6 VDD VSS combiner_nand2 $ same as XE0
XE7 T7 T8 E7 VDD VSS combiner_nand2 $ same as XE0
XE8 T8 T0 E8 VDD VSS combiner_nand2 $ same as XE0

* merge tree
* Gates k, k+3 and k+6 share a NAND3 because their windows come six stage delays apart. Every NAND3 then
* fires at the same pace and every input has the same history.
XM0 E0 E3 E6 M0 VDD VSS combiner_nand3 $ rotated stacks, no input position is favoured
XM1 E1 E4 E7 M1 VDD VSS combiner_nand3 $ same as XM0
XM2 E2 E5 E8 M2 VDD VSS combiner_nand3 $ same as XM0
XJ M0 M1 M2 J VDD VSS combiner_nor3 $ rotated stacks, as XM0
XO J CKC VDD VSS combiner_inv $ keeps the 2 fF buffer input off the NOR3 stack

* wire loads
CE0 E0 VSS {0.15f*wire*cspread}
CE1 E1 VSS {0.15f*wire*cspread}
CE2 E2 VSS {0.15f*wire*cspread}
CE3 E3 VSS {0.15f*wire*cspread}
CE4 E4 VSS {0.15f*wire*cspread}
CE5 E5 VSS {0.15f*wire*cspread}
CE6 E6 VSS {0.15f*wire*cspread}
CE7 E7 VSS {0.15f*wire*cspread}
CE8 E8 VSS {0.15f*wire*cspread}
CM0 M0 VSS {0.15f*wire*cspread}
CM1 M1 VSS {0.15f*wire*cspread}
CM2 M2 VSS {0.15f*wire*cspread}
CJ J VSS {0.15f*wire*cspread}

.ends combiner
