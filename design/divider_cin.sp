Divider CK input load against the ring-side dummy
.include header.spice
.include cells.spice
.include blocks/divider.sp

.param period={1/@FREQ@}

* three identical drivers from one source, each on its own supply
VCKS cks 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
VDRA vdra 0 {vdd}
VDRB vdrb 0 {vdd}
VDRR vdrr 0 {vdd}
NDAN cka cks 0 0 nmos_lvt l=20n nfin=4 nf=1 m=1
NDAP cka cks vdra vdra pmos_lvt l=20n nfin=4 nf=1 m=1
NDBN ckb cks 0 0 nmos_lvt l=20n nfin=4 nf=1 m=1
NDBP ckb cks vdrb vdrb pmos_lvt l=20n nfin=4 nf=1 m=1
NDRN ckr cks 0 0 nmos_lvt l=20n nfin=4 nf=1 m=1
NDRP ckr cks vdrr vdrr pmos_lvt l=20n nfin=4 nf=1 m=1
CCKA cka 0 {0.15f*wire*cspread}
CCKB ckb 0 {0.15f*wire*cspread}
CCKR ckr 0 {0.15f*wire*cspread}

* running divider, N = 4
VVDD vdd 0 {vdd}
XDUT cka vdd vdd 0 fb vdd 0 divider
CFB fb 0 {1.15f*cspread}

* dummy of the CK input: input inverter and phase driver only
XDCK ckb cknb vdd 0 divider_ckin
XDCP cknb ckpb vdd 0 divider_clkbuf
CDCN cknb 0 {0.15f*wire*cspread}
CDCP ckpb 0 {0.15f*wire*cspread}

.options method=trap
.tran 0.5p {12*period} 0 2p

.control
run
wrdata divider_cin.txt v(cka) v(ckb) v(ckr) i(vdra) i(vdrb) i(vdrr)
echo ECPLL_RUN_FINISHED
.endc
.end
