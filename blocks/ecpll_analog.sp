* ecpll analog top
* Each block has its own supply pin so that benches can read power by block; in the
* product all five are one VDD net.

.subckt ecpll_analog REF RSTB IREF
+ B0 B1 B2 B3 B4 NSEL0 NSEL1 ICP0 ICP1 ICP2 ICP3 ICP4
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PRESET PRESETB CHOP CLKEN
+ CTR0 CTR1 CTR2 CTR3 CTR4 CTR5 CTR6 CTR7
+ CLKOUT FB CKR PERR DHI VHI VLO VCTRL
+ VDDA VDDR VDDD VDDC VDDO VSS

* bias, detector, pump and filter
xbias IREF ICP0 ICP1 ICP2 ICP3 ICP4 IPUMP IRING VMID VDDA VSS bias
xpfd REF FB RSTB UP UPB DN DNB PERR VDDA VSS pfd
xpump UP UPB DN DNB IPUMP VCTRL VC1 PRESET PRESETB VMID VDDA VSS cpump
xlpf VCTRL VC1 VSS lpf
* VCTRL window for the logic's centring, sampled on REF
xvwin VCTRL REF VHI VLO VDDA VSS vwin

* ring, divider and edge combiner
xring VCTRL IRING PRESET PRESETB B0 B1 B2 B3 B4 CTR0 CTR1 CTR2 CTR3 CTR4 CTR5 CTR6 CTR7 T0 T1 T2 T3 T4 T5 T6 T7 T8 CKR VDDR VSS ring
xdiv CKR RSTB NSEL0 NSEL1 FB VDDD VSS divider
xcomb T0 T1 T2 T3 T4 T5 T6 T7 T8 CKC VDDC VSS combiner
xout CKC CLKEN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CHOP REF CLKOUT DHI VDDO VSS outbuf

* wire loads between blocks
cw_ipump IPUMP VSS {0.15f*wire*cspread}
cw_iring IRING VSS {0.15f*wire*cspread}
cw_vmid VMID VSS {0.15f*wire*cspread}
cw_up UP VSS {0.15f*wire*cspread}
cw_upb UPB VSS {0.15f*wire*cspread}
cw_dn DN VSS {0.15f*wire*cspread}
cw_dnb DNB VSS {0.15f*wire*cspread}
cw_vctrl VCTRL VSS {0.15f*wire*cspread}
cw_fb FB VSS {0.15f*wire*cspread}
cw_ckr CKR VSS {0.15f*wire*cspread}
cw_perr PERR VSS {0.15f*wire*cspread}
cw_dhi DHI VSS {0.15f*wire*cspread}
cw_vhi VHI VSS {0.15f*wire*cspread}
cw_vlo VLO VSS {0.15f*wire*cspread}
cw_ckc CKC VSS {0.15f*wire*cspread}
* tap-to-combiner nets carry 1 fF each
cw_t0 T0 VSS {1f*wire*cspread}
cw_t1 T1 VSS {1f*wire*cspread}
cw_t2 T2 VSS {1f*wire*cspread}
cw_t3 T3 VSS {1f*wire*cspread}
cw_t4 T4 VSS {1f*wire*cspread}
cw_t5 T5 VSS {1f*wire*cspread}
cw_t6 T6 VSS {1f*wire*cspread}
cw_t7 T7 VSS {1f*wire*cspread}
cw_t8 T8 VSS {1f*wire*cspread}
* CLKOUT net carries 2 fF
cw_clkout CLKOUT VSS {2f*wire*cspread}
.ends ecpll_analog
