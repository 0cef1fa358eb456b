bias generator, pump current over every code, ring current and VMID preset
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

* code bits, inverted at the bench inverters
vbit0 nbit0 0 {vdd}
vbit1 nbit1 0 {vdd}
vbit2 nbit2 0 {vdd}
vbit3 nbit3 0 {vdd}
vbit4 nbit4 0 {vdd}
Xinv0 nbit0 icp0 vddbench 0 bias_tb_inv
Xinv1 nbit1 icp1 vddbench 0 bias_tb_inv
Xinv2 nbit2 icp2 vddbench 0 bias_tb_inv
Xinv3 nbit3 icp3 vddbench 0 bias_tb_inv
Xinv4 nbit4 icp4 vddbench 0 bias_tb_inv

* pump and ring loads, swept over 0.30 to 0.50 V
vpumpnode pumpnode 0 0.4
vmpump pumpnode ipump 0
vmring pumpnode iring 0

* preset load: 0 V at the start, charged through the switch resistance
Rswitch vmid load {200*rspread}
itest 0 vmid 0
Cload load 0 {46p*cspread}
.ic v(load)=0

* Start Newton near the mirror bias and shunt every node with 10 Gohm (50 pA at most). The nodes
* of off legs float at ff, -40 C, and leave the matrix singular without it.
.nodeset v(pgate)=0.4 v(iref)=0.37
.option rshunt=1e10

Xbias iref icp0 icp1 icp2 icp3 icp4 ipump iring vmid vddbias 0 bias

.control
set appendwrite
option numdgt=7
op
let vsupply = v(vddbench)
set vs = "$&vsupply"

* every code at both ends of the load range, bit k of the code is (code >> k) & 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let level0 = $vs * (1 - (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let level1 = $vs * (1 - (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let level2 = $vs * (1 - (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let level3 = $vs * (1 - (rest - 2 * floor(rest / 2)))
  let rest = floor(rest / 2)
  let level4 = $vs * (1 - (rest - 2 * floor(rest / 2)))
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  dc vpumpnode 0.30 0.50 0.20
  wrdata bias_codes.txt i(vmpump) i(vmring) i(viref) i(vbias) v(vmid) v(iref)
end

* VMID output resistance from a 1 uA step
dc itest 0 1u 1u
wrdata bias_rout.txt v(vmid)

* VMID preset from 0 V at code 16
alter vbit0 dc = $vs
alter vbit1 dc = $vs
alter vbit2 dc = $vs
alter vbit3 dc = $vs
alter vbit4 dc = 0
tran 0.1n 600n 0 0.5n
wrdata bias_vmid.txt v(vmid) v(load) i(vbias)
echo ECPLL_RUN_FINISHED
.endc
.end
