* CKC from the combiner, its nine taps at 500 MHz through kit inverters as in an inverting ring
.include blocks/combiner.sp
.param per=2n sedge=20p
VS0 S0 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={0*per/18}
VS1 S1 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={10*per/18}
VS2 S2 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={2*per/18}
VS3 S3 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={12*per/18}
VS4 S4 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={4*per/18}
VS5 S5 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={14*per/18}
VS6 S6 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={6*per/18}
VS7 S7 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={16*per/18}
VS8 S8 0 PWL(0 {vdd} {sedge} 0 {per/2} 0 {per/2+sedge} {vdd} {per} {vdd}) r=0 td={8*per/18}

* tap drivers of 5 fins, each tap with its 1 fF wire
.subckt tap_drv A Y VDD VSS
NN Y A VSS VSS nmos_lvt l=20n nfin=5 nf=1 m=1
NP Y A VDD VDD pmos_lvt l=20n nfin=5 nf=1 m=1
.ends
XD0 S0 T0 VDDB VSS tap_drv
XD1 S1 T1 VDDB VSS tap_drv
XD2 S2 T2 VDDB VSS tap_drv
XD3 S3 T3 VDDB VSS tap_drv
XD4 S4 T4 VDDB VSS tap_drv
XD5 S5 T5 VDDB VSS tap_drv
XD6 S6 T6 VDDB VSS tap_drv
XD7 S7 T7 VDDB VSS tap_drv
XD8 S8 T8 VDDB VSS tap_drv
CT0 T0 0 {1f*wire*cspread}
CT1 T1 0 {1f*wire*cspread}
CT2 T2 0 {1f*wire*cspread}
CT3 T3 0 {1f*wire*cspread}
CT4 T4 0 {1f*wire*cspread}
CT5 T5 0 {1f*wire*cspread}
CT6 T6 0 {1f*wire*cspread}
CT7 T7 0 {1f*wire*cspread}
CT8 T8 0 {1f*wire*cspread}
XC T0 T1 T2 T3 T4 T5 T6 T7 T8 CKC VDDB VSS combiner
