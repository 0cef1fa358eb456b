bias generator, pump current while the code counts up once every 40 ns
.include header.spice
.include cells.spice
.include blocks/bias.sp

* bench inverter for the code bits
.subckt bias_tb_inv A Y VDD VSS
Nn Y A VSS VSS nmos_lvt l=20n nfin=2 nf=1 m=1
Np Y A VDD VDD pmos_lvt l=20n nfin=2 nf=1 m=1
.ends

* supplies, the block's own apart from the bench's
vbias vddbias 0 {vdd}
vbench vddbench 0 {vdd}

* IREF from an ideal source through a PMOS mirror
isource pgate 0 {10u/rspread}
Nrefdiode pgate pgate vddbench vddbench pmos_lvt l=80n nfin=4 nf=1 m=4
Nrefout irefout pgate vddbench vddbench pmos_lvt l=80n nfin=4 nf=1 m=4
viref irefout iref 0
CWpgate pgate 0 {0.15f*wire*cspread}
CWirefout irefout 0 {0.15f*wire*cspread}

* code bits, inverted at the bench inverters, so interval k holds code k
vbit0 nbit0 0 pulse({vdd} 0 {1*40n} 20p 20p {1*40n-20p} {2*40n})
vbit1 nbit1 0 pulse({vdd} 0 {2*40n} 20p 20p {2*40n-20p} {4*40n})
vbit2 nbit2 0 pulse({vdd} 0 {4*40n} 20p 20p {4*40n-20p} {8*40n})
vbit3 nbit3 0 pulse({vdd} 0 {8*40n} 20p 20p {8*40n-20p} {16*40n})
vbit4 nbit4 0 pulse({vdd} 0 {16*40n} 20p 20p {16*40n-20p} {32*40n})
Xinv0 nbit0 icp0 vddbench 0 bias_tb_inv
Xinv1 nbit1 icp1 vddbench 0 bias_tb_inv
Xinv2 nbit2 icp2 vddbench 0 bias_tb_inv
Xinv3 nbit3 icp3 vddbench 0 bias_tb_inv
Xinv4 nbit4 icp4 vddbench 0 bias_tb_inv

* pump and ring loads at 0.30 V in the first half of each code, 0.50 V in the second
vpumpnode pumpnode 0 pulse(0.30 0.50 20n 1n 1n 19n 40n)
vmpump pumpnode ipump 0
vmring pumpnode iring 0

* preset load: 0 V at the start, charged through the switch resistance
Rswitch vmid load {200*rspread}
Cload load 0 {46p*cspread}
.ic v(load)=0

* Start Newton near the mirror bias and shunt every node with 10 Gohm (50 pA at most). The nodes
* of off legs float at ff, -40 C, and leave the matrix singular without it.
.nodeset v(pgate)=0.4 v(iref)=0.37
.option rshunt=1e10

Xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vddbias 0 bias

.control
* A 0.2 ns step limit aborts at a code edge with a time step too small at IREF, 50 ps runs through.
tran 0.1n 1280n 0 0.05n
wrdata bias_step.txt i(vmpump) i(vmring) v(icp0)
echo ECPLL_RUN_FINISHED
.endc
.end
