* outbuf: clock enable, duty-cycle corrector, CLKOUT driver and duty detector

.subckt outbuf CKC CLKEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP REF CLKOUT DHI VDD VSS

* enable
* EN2 changes only while CKC is low, when CKCB holds the NOR output low, so no edge of CLKEN can cut a pulse.
Xckin CKC CKCB VDD VSS outbuf_invck          $ 6 fins, one small load on the combiner output
Xsync1 CLKEN CKCB EN1 VDD VSS outbuf_dff      $ two stages because CLKEN is asynchronous
Xsync2 EN1 CKCB EN2 VDD VSS outbuf_dff
Xenb EN2 ENB VDD VSS outbuf_inv
Xgate CKCB ENB CKG VDD VSS outbuf_nor2       $ 4 fins NMOS, two stacked 8-fin PMOS

* duty corrector
Xdcc1 CKG X1 PUB1_0 PUB1_1 PUB1_2 PUB1_3 PUB1_4 PDN1_0 PDN1_1 PDN1_2 PDN1_3 PDN1_4 VDD VSS outbuf_dcc
Xdcc2 X1 X2 PUB2_0 PUB2_1 PUB2_2 PUB2_3 PUB2_4 PDN2_0 PDN2_1 PDN2_2 PDN2_3 PDN2_4 VDD VSS outbuf_dcc
Cx1 X1 VSS {28f*cspread}                     $ sets the trim range, a leg then moves the edge by about 0.8 ps
Cx2 X2 VSS {28f*cspread}

* trim decode
Xsign TRIM5 SB VDD VSS outbuf_inv
Xbit0 TRIM0 TRIM5 SB PUB1_0 PDN1_0 PUB2_0 PDN2_0 VDD VSS outbuf_trimbit
Xbit1 TRIM1 TRIM5 SB PUB1_1 PDN1_1 PUB2_1 PDN2_1 VDD VSS outbuf_trimbit
Xbit2 TRIM2 TRIM5 SB PUB1_2 PDN1_2 PUB2_2 PDN2_2 VDD VSS outbuf_trimbit
Xbit3 TRIM3 TRIM5 SB PUB1_3 PDN1_3 PUB2_3 PDN2_3 VDD VSS outbuf_trimbit
Xbit4 TRIM4 TRIM5 SB PUB1_4 PDN1_4 PUB2_4 PDN2_4 VDD VSS outbuf_trimbit

* driver
Xdrv1 X2 X3 VDD VSS outbuf_drv1              $ 9/12 fins, fanout of about 6 into the last stage
Xdrv2 X3 CLKOUT VDD VSS outbuf_drv2          $ 56/72 fins, 22 ps edges into 52 fF at ss with code 0

* detector filters
* The 100k first resistor keeps the filter current small against the complement inverter, and the second section takes out the ripple.
Xcomp CLKOUT CLKOUTB VDD VSS outbuf_invd     $ 5/4 fins, sized so the two averages sum to VDD
Rt1 CLKOUT FT1 {100k*rspread}
Ct1 FT1 VSS {20f*cspread}
Rt2 FT1 FT2 {250k*rspread}
Ct2 FT2 VSS {20f*cspread}
Rc1 CLKOUTB FC1 {100k*rspread}
Cc1 FC1 VSS {20f*cspread}
Rc2 FC1 FC2 {250k*rspread}
Cc2 FC2 VSS {20f*cspread}

* chopper and comparator
Xchopb CHOP CHOPB VDD VSS outbuf_inv
Xchop FT2 FC2 CHOP CHOPB INP INN VDD VSS outbuf_chop
Xref1 REF REFB VDD VSS outbuf_inv
Xref2 REFB REFI VDD VSS outbuf_inv
Xsarm REFI INP INN LATP LATN VDD VSS outbuf_sarm
Xsrp LATP DHIN DHIP VDD VSS outbuf_nand2
Xsrn LATN DHIP DHIN VDD VSS outbuf_nand2
Xout DHIN DHI VDD VSS outbuf_inv

* wire loads
Cw1 CKCB VSS {0.15f*wire*cspread}
Cw2 EN1 VSS {0.15f*wire*cspread}
Cw3 EN2 VSS {0.15f*wire*cspread}
Cw4 ENB VSS {0.15f*wire*cspread}
Cw5 CKG VSS {0.15f*wire*cspread}
Cw6 X1 VSS {0.15f*wire*cspread}
Cw7 X2 VSS {0.15f*wire*cspread}
Cw8 X3 VSS {0.15f*wire*cspread}
Cw9 CLKOUT VSS {2f*wire*cspread}
Cw10 SB VSS {0.15f*wire*cspread}
Cw11 CLKOUTB VSS {0.15f*wire*cspread}
Cw12 CHOPB VSS {0.15f*wire*cspread}
Cw13 INP VSS {0.15f*wire*cspread}
Cw14 INN VSS {0.15f*wire*cspread}
Cw15 REFB VSS {0.15f*wire*cspread}
Cw16 REFI VSS {0.15f*wire*cspread}
Cw17 LATP VSS {0.15f*wire*cspread}
Cw18 LATN VSS {0.15f*wire*cspread}
Cw19 DHIP VSS {0.15f*wire*cspread}
Cw20 DHIN VSS {0.15f*wire*cspread}
Cw21 DHI VSS {0.15f*wire*cspread}
CwFT1 FT1 VSS {0.15f*wire*cspread}
CwFC1 FC1 VSS {0.15f*wire*cspread}
CwFT2 FT2 VSS {0.15f*wire*cspread}
CwFC2 FC2 VSS {0.15f*wire*cspread}
CwPUB1_0 PUB1_0 VSS {0.15f*wire*cspread}
CwPDN1_0 PDN1_0 VSS {0.15f*wire*cspread}
CwPUB2_0 PUB2_0 VSS {0.15f*wire*cspread}
CwPDN2_0 PDN2_0 VSS {0.15f*wire*cspread}
CwPUB1_1 PUB1_1 VSS {0.15f*wire*cspread}
CwPDN1_1 PDN1_1 VSS {0.15f*wire*cspread}
CwPUB2_1 PUB2_1 VSS {0.15f*wire*cspread}
CwPDN2_1 PDN2_1 VSS {0.15f*wire*cspread}
CwPUB1_2 PUB1_2 VSS {0.15f*wire*cspread}
CwPDN1_2 PDN1_2 VSS {0.15f*wire*cspread}
CwPUB2_2 PUB2_2 VSS {0.15f*wire*cspread}
CwPDN2_2 PDN2_2 VSS {0.15f*wire*cspread}
CwPUB1_3 PUB1_3 VSS {0.15f*wire*cspread}
CwPDN1_3 PDN1_3 VSS {0.15f*wire*cspread}
CwPUB2_3 PUB2_3 VSS {0.15f*wire*cspread}
CwPDN2_3 PDN2_3 VSS {0.15f*wire*cspread}
CwPUB1_4 PUB1_4 VSS {0.15f*wire*cspread}
CwPDN1_4 PDN1_4 VSS {0.15f*wire*cspread}
CwPUB2_4 PUB2_4 VSS {0.15f*wire*cspread}
CwPDN2_4 PDN2_4 VSS {0.15f*wire*cspread}
.ends outbuf
