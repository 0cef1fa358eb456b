* cpump: current-steering charge pump with replica-biased dummy branch and VMID preset

.subckt cpump UP UPB DN DNB IPUMP VCTRL VC1 PRESET PRESETB VMID VDD VSS

* source, sink and steering switches, 1:1 with the IPUMP diode
Xcore UP UPB DN DNB IPUMP NG VCTRL DUMMY VDD VSS cpump_core

* half-scale replica leg and error amplifier, sets NG so that sink equals source at VCTRL
Xreplica IPUMP VCTRL NG NB VDD VSS cpump_replica

* dummy node follower, 10 uA in each input pair
Xfollower VCTRL IPUMP NB DUMMY VDD VSS cpump_follower

* preset switches, 48 fins each way for about 90 ohm beside the 1 kohm of VMID
Xpresetctrl VCTRL VMID PRESET PRESETB VDD VSS cpump_tgate
Xpresetc1 VC1 VMID PRESET PRESETB VDD VSS cpump_tgate

* wire loads
Cwng NG VSS {0.15f*wire*cspread}
Cwnb NB VSS {0.15f*wire*cspread}
Cwdummy DUMMY VSS {0.15f*wire*cspread}

.ends cpump
