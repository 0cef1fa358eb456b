* bias generator: IREF mirrors, pump current code, ring bias and VMID

.subckt bias IREF ICP0 ICP1 ICP2 ICP3 ICP4 IPUMP IRING VMID VDD VSS
* self-cascode legs of 2.5 uA units, m=4 reference, m=1 to 16 on ICP, m=8 for the ring
Xmirror IREF ICP0 ICP1 ICP2 ICP3 ICP4 IPUMP IRING VDD VSS bias_mirror
* diode stack at about 80 uA, sized for 0.42 kohm at VMID
Xvmid VMID VDD VSS bias_vmid

* port wire loads
CWiref IREF VSS {0.15f*wire*cspread}
CWicp0 ICP0 VSS {0.15f*wire*cspread}
CWicp1 ICP1 VSS {0.15f*wire*cspread}
CWicp2 ICP2 VSS {0.15f*wire*cspread}
CWicp3 ICP3 VSS {0.15f*wire*cspread}
CWicp4 ICP4 VSS {0.15f*wire*cspread}
CWipump IPUMP VSS {0.15f*wire*cspread}
CWiring IRING VSS {0.15f*wire*cspread}
CWvmid VMID VSS {0.15f*wire*cspread}
.ends bias
