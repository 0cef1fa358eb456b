* Feedback divider, divide by 3, 4 or 5

.subckt divider CK RSTB NSEL0 NSEL1 FB VDD VSS

* clock phases
XCKIN CK CKN VDD VSS divider_ckin            $ only load on the ring tap, kept to 3 fins
XCKP CKN CKP VDD VSS divider_clkbuf          $ 4 fins so CKP trails CKN by a short inverter delay
CCKN CKN VSS {0.15f*wire*cspread}
CCKP CKP VSS {0.15f*wire*cspread}

* reset retiming
* RSTB changes with REF at any point of the CK cycle, so it is sampled once
* before it reaches the counter, and the release lands on a whole CK edge.
XRST RSTB CKP CKN RUN RUNN VDD VSS divider_dff   $ same cell as the counter
CRUN RUN VSS {0.15f*wire*cspread}
CRUNN RUNN VSS {0.15f*wire*cspread}

* ratio select
XSEL NSEL0 NSEL1 SEL3 VDD VSS divider_nor2   $ minimum size, static input
CSEL3 SEL3 VSS {0.15f*wire*cspread}

* counter
* D0 = not(Q1 or RUNN or Q0.SEL3 or Q2.NSEL1), D1 = Q0.RUN, D2 = Q1.RUN.
* Q0 runs 1-0-0 for N = 3, 1-1-0-0 for N = 4 and 1-1-0-0-0 for N = 5.
XNEXT Q1 RUNN Q0 SEL3 Q2 NSEL1 D0 VDD VSS divider_next   $ one complex gate keeps the loop at one stage
XF0 D0 CKP CKN Q0 Q0N VDD VSS divider_dff     $ 1-fin latches, 2-fin Q for its two loads
XG1 Q0N RUNN D1 VDD VSS divider_nor2          $ reset gating, also adds hold margin against clock skew
XF1 D1 CKP CKN Q1 Q1N VDD VSS divider_dff     $ as XF0
XG2 Q1N RUNN D2 VDD VSS divider_nor2          $ as XG1
XF2 D2 CKP CKN Q2 Q2N VDD VSS divider_dff     $ as XF0, Q2N left open
CD0 D0 VSS {0.15f*wire*cspread}
CQ0 Q0 VSS {0.15f*wire*cspread}
CQ0N Q0N VSS {0.15f*wire*cspread}
CD1 D1 VSS {0.15f*wire*cspread}
CQ1 Q1 VSS {0.15f*wire*cspread}
CQ1N Q1N VSS {0.15f*wire*cspread}
CD2 D2 VSS {0.15f*wire*cspread}
CQ2 Q2 VSS {0.15f*wire*cspread}
CQ2N Q2N VSS {0.15f*wire*cspread}

* output
XOUT Q0N FB VDD VSS divider_inv               $ 2 fins into the PFD input and its wire

.ends divider
