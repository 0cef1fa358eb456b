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
* Each stage rises fast and falls through an RC, and a trim unit adds MOS capacitance to that fall. A negative
* code loads the first stage and delays the rising edge of CLKOUT, a positive code loads the second and delays
* its falling edge. The first stage's offset units take out the high time that the combiner and the driver add.
Xdcc1 CKG X1 CN0 CN1 CN2 CN3 CN4 VDD VDD VSS outbuf_dcc    $ offset units on
Xdcc2 X1 X2 CP0 CP1 CP2 CP3 CP4 VSS VDD VSS outbuf_dcc     $ offset units off, so both stages carry the same load

* trim decode
* CP is TRIM(k) AND TRIM5 and CN is TRIM(k) AND NOT TRIM5. PB and NB are their complements, used inside the decode.
Xsign TRIM5 SB VDD VSS outbuf_inv
Xbit0 TRIM0 TRIM5 SB NB0 CP0 PB0 CN0 VDD VSS outbuf_trimbit
Xbit1 TRIM1 TRIM5 SB NB1 CP1 PB1 CN1 VDD VSS outbuf_trimbit
Xbit2 TRIM2 TRIM5 SB NB2 CP2 PB2 CN2 VDD VSS outbuf_trimbit
Xbit3 TRIM3 TRIM5 SB NB3 CP3 PB3 CN3 VDD VSS outbuf_trimbit
Xbit4 TRIM4 TRIM5 SB NB4 CP4 PB4 CN4 VDD VSS outbuf_trimbit

* driver
Xdrv1 X2 X3 VDD VSS outbuf_drv1              $ 9/12 fins, fanout of about 6 into the last stage
Xdrv2 X3 CLKOUT VDD VSS outbuf_drv2          $ 56/72 fins, 21 ps edges into 52 fF at ss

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
CwCP0 CP0 VSS {0.15f*wire*cspread}
CwCN0 CN0 VSS {0.15f*wire*cspread}
CwPB0 PB0 VSS {0.15f*wire*cspread}
CwNB0 NB0 VSS {0.15f*wire*cspread}
CwCP1 CP1 VSS {0.15f*wire*cspread}
CwCN1 CN1 VSS {0.15f*wire*cspread}
CwPB1 PB1 VSS {0.15f*wire*cspread}
CwNB1 NB1 VSS {0.15f*wire*cspread}
CwCP2 CP2 VSS {0.15f*wire*cspread}
CwCN2 CN2 VSS {0.15f*wire*cspread}
CwPB2 PB2 VSS {0.15f*wire*cspread}
CwNB2 NB2 VSS {0.15f*wire*cspread}
CwCP3 CP3 VSS {0.15f*wire*cspread}
CwCN3 CN3 VSS {0.15f*wire*cspread}
CwPB3 PB3 VSS {0.15f*wire*cspread}
CwNB3 NB3 VSS {0.15f*wire*cspread}
CwCP4 CP4 VSS {0.15f*wire*cspread}
CwCN4 CN4 VSS {0.15f*wire*cspread}
CwPB4 PB4 VSS {0.15f*wire*cspread}
CwNB4 NB4 VSS {0.15f*wire*cspread}
.ends outbuf
