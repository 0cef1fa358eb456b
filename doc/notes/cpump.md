# Charge pump (cpump)

## Design

The pump steers two always-on currents. A PMOS source (Nsrc) mirrors the IPUMP diode 1:1, and UP/UPB switch it either into VCTRL or into a dummy node. An NMOS sink (Nsnk) of the same size is steered by DN/DNB in the same way. Because neither source ever turns off, the charge shared at a switching edge comes only from the difference between the dummy node and VCTRL, and a follower keeps that difference small.

The sink is not a plain PMOS-to-NMOS mirror. With no room for cascodes, a plain mirror gives a source current that falls and a sink current that rises as VCTRL goes up, and the two differ by 8 to 12 % at the ends of the compliance range (0.20 to 0.50 V, from the architecture, Loop). We therefore mirror IPUMP into a half-scale replica leg (source, two switches held on, sink) and let an error amplifier set the sink gate NG until the replica midpoint X sits at VCTRL. The main sink shares NG, so at any VCTRL it carries what the main source carries. The NG diode gets a fixed 5 uA from IPUMP (which alone sets the sink to 40 uA), and the error amplifier adds or removes current around that.

The error amplifier has a PMOS and an NMOS input pair so that one of them works at either end of the range. Each pair is folded through a mirror so that only its differential current reaches NG. When a pair runs out of headroom it then drops out of the loop instead of shifting the NG current. VCTRL reaches the pairs through a 1 Mohm and 0.1 pF low-pass (100 ns), so the loop follows the slow VCTRL and ignores the ripple of each pulse. The 10 pF on X is the dominant pole of the replica loop.

The dummy node follower is a gm-summing amplifier with both input pair types (10 uA tails) in unity feedback, with 1 pF on the dummy node to carry a pulse that the follower can't follow.

PRESET/PRESETB close two transmission gates that tie VCTRL and VC1 to VMID. Each gate is 48 fins of each type at minimum length, about 90 ohm at VMID. The 1 kohm VMID source sets most of the preset time, as shown below.

The leaf cells are xschem schematics drawn with wires. The core shows the mirrored source at the top and the sink at the bottom, each steered by its pair of switches into VCTRL (right) or the dummy node (left). The follower is drawn as its two five-transistor amplifiers side by side, and the replica cell as the input low-pass, the PMOS and NMOS error pairs with their folding mirrors, the NG diode, the replica leg and the NB bias, from left to right.

### Sizes

| Device | Size | Reason |
|---|---|---|
| Nref, Nsrc, Nsnk | 300 nm, 256 fins | low overdrive for headroom at VCTRL 0.5 V, and 3 % sigma per device from Vt mismatch |
| Nrsrc, Nrsnk (replica) | 300 nm, 128 fins | half scale keeps the current density of the main leg |
| Steering switches | 20 nm, 16 fins | small drop at the end of the range where the source or sink has least headroom |
| Replica switches | 20 nm, 8 fins | half of the steering switches |
| Error pairs | 40 nm, 32 fins, 20 uA tails | enough loop gain to hold X within 3 mV of VCTRL |
| Cx | 10 pF | dominant pole of the replica loop |
| Follower | 40 nm, 16-fin pairs, 10 uA tails | sources and sinks up to 20 uA into the dummy node |
| Preset gates | 20 nm, 48 fins each | about 90 ohm, small beside the 1 kohm of VMID |

Every PMOS gated by IPUMP has the reference length (300 nm), because they all mirror the same diode.

## Interface

| Port | Function |
|---|---|
| UP, UPB | UP high steers the source into VCTRL, UPB is its complement |
| DN, DNB | DN high steers the sink to VCTRL, DNB is its complement |
| IPUMP | gate of the reference diode, the bias block sinks Icp from it (0.40 to 0.42 V at 40 uA, 0.35 V at 77.5 uA) |
| VCTRL | pump output, into the loop filter |
| VC1 | node between R and C1 of the loop filter, preset only |
| PRESET, PRESETB | PRESET high ties VCTRL and VC1 to VMID |
| VMID | preset voltage, about VDD/2 |
| VDD, VSS | supply |

## Results

All figures come from schematic transistors with ideal loop-filter R and C, at 40 uA into IPUMP. Static currents come from benches/cpump_dc.sp (VCTRL and VC1 forced, one DC sweep each for UP on, DN on and both off), and the mismatch seeds from benches/cpump_mc.sp. Pulse charge and preset come from benches/cpump_tb.sp at 100 MHz, with 20 ps edges on the driver inputs, trap and a 2 ps step limit. A rerun at 1 ps (tt, UP 500 ps and DN 100 ps) gave the same charge to 0.001 fC. A pulse run takes 170 to 220 s of CPU (350 s at 1 ps), a static sweep under 1 s and the 20 seeds 6 to 9 s.

| Quantity | tt | ss | ff |
|---|---|---|---|
| Icp at VCTRL 0.20 / 0.35 / 0.50 V (uA) | 40.7 / 40.1 / 38.3 | 40.9 / 39.9 / 35.9 | 40.8 / 40.4 / 38.9 |
| UP/DN mismatch at 0.20 / 0.35 / 0.50 V (%) | 0.07 / 0.00 / -0.04 | 0.18 / 0.02 / -0.25 | 0.05 / 0.00 / -0.01 |
| UP/DN mismatch, seeds 1 to 20, sigma (%) | 9.5 | 7.0 | 12.5 |
| Icp, seeds 1 to 20, sigma (%) | 3.7 | 2.6 | 4.9 |
| Charge per cycle, UP 500 ps and DN 100 ps, against expected (fC) | 16.16 against 15.99 | 16.25 against 15.89 | 16.05 against 16.10 |
| Charge per cycle, UP and DN 100 ps, against expected (fC) | 0.14 against -0.05 | 0.22 against -0.07 | 0.07 against -0.04 |
| Preset from 0.20 V to within 10 mV / 1 mV of VMID (ns) | 133 / 236 | 160 / 268 | 105 / 189 |
| Preset gate leakage at VCTRL 0.20 / 0.50 V (nA) | 0.05 / 0.04 | 0.29 / 1.73 | 0.07 / 0.07 |
| Pump leakage from VCTRL when idle, at 0.50 V (nA) | 0.12 | 1.06 | 0.16 |
| Supply current (uA), including the 40 uA reference branch | 191 | 194 | 193 |

The expected charge is Icp times the difference of the UP and DN widths measured at VDD/2 on the pump pins (518 ps and 119 ps at tt), with Icp taken from the static sweep at 0.35 V. The mismatch deck sets delvtrand on every device of the block with sigma 25 mV/sqrt(fins), drawn by ngspice's sgauss after setseed 1 to 20. Twenty seeds give each sigma to about 16 %.

The systematic mismatch stays under 0.3 % over the whole range at every corner, because the replica loop removes it. The charge per cycle is within 2.3 % of Icp times the width difference at every corner. The random mismatch is larger, at 9.5 % sigma at tt, and comes from the Vt offsets between the main and replica legs. In the locked loop the mismatch current flows only while both switches conduct (the 80 ps reset pulse, about 100 ps at the pump pins), so 1 sigma is a static phase offset of about 10 ps, and the loop gain does not change. The 4 to 5 % sigma of Icp does change the loop gain, and uses part of the 0.8 to 1.25 window.

With equal 100 ps pulses the pump delivers 0.14 fC per cycle at tt where the 1 ps difference in measured widths predicts -0.05 fC. The 0.19 fC error is the same as a 4.8 ps timing offset at 40 uA (7 ps at ss, 3 ps at ff).

At 77.5 uA (top code) and ss, Icp falls from 76.6 uA at VCTRL 0.20 V to 60.2 uA at 0.50 V, because the source leaves saturation, while the UP/DN mismatch stays within 1.1 %. At tt the top code gives 77.4 to 71.7 uA, and at 2.5 uA (lowest code) 2.72 to 2.50 uA.

The preset time is set by the VMID source. With ideal switches, R_VMID (C1 + C2) is 43 ns at tt and 55 ns at ss, and settling from 0.20 V to 1 mV takes five of those time constants (217 ns and 267 ns). The gates add about 9 % at tt and little at ss. If the start-up budget of 0.3 us needs 1 mV at ss, VMID must be stiffer than 1 kohm.

After a preset from 0.20 V the dummy node sits up to 50 mV above VCTRL and recovers over a few hundred nanoseconds. We take this to be the replica loop slewing X across its 10 pF behind the 100 ns input low-pass, while the follower carries the source-sink difference (X was not probed). The dummy node is still 8 mV (tt) or 14 mV (ss) above VCTRL at release, so the first cycles after release share a little more charge.

The pump draws 191 uA at tt (134 uW, of which the 40 uA reference branch is 28 uW). That leaves about 0.37 mW of the 0.5 mW that the pump shares with the PFD, filter and bias.

The preset gates leak at most 1.7 nA (ss, 125 C, VCTRL 0.50 V). With the loop open this drifts VC1 by 37 uV/us, and in lock it becomes a static phase offset of Ileak/Icp times 10 ns, 0.4 ps.

## Design failures

**Plain mirror mismatch.** The plan had the sink made by a PMOS-to-NMOS mirror. A DC sweep of the two mirrors alone (128 fins, 40 nm, tt and ss) gave 8 to 12 % between source and sink at the ends of VCTRL 0.20 to 0.50 V, because FinFET output conductance is high and there is no headroom for a cascode. Fixed by setting the sink gate from the replica loop. The PMOS-to-NMOS mirror now only biases the NMOS tails (Nbiasp into Nbias).

**Replica loop off centre at the range ends.** Both error pairs first fed NG directly, so when one pair lost its tail current at a range end, its half of the tail current disappeared from NG and the loop had to swing X by 66 mV to make up for it (5 % mismatch at 0.20 V). Fixed by folding each pair through a mirror, so that only differential current reaches NG.

**NMOS pair in triode at VCTRL 0.50 V (ss).** The NMOS pair drain sat at NG (0.21 V), below its own source, and the mismatch at 0.50 V was 6 %. Fixed by taking the pair current out through a PMOS mirror (Namirror, Nafold) into the fold of the PMOS pair.

**Replica loop followed the pulse ripple.** With VCTRL wired straight to the error pairs, the 13 mV step on VCTRL during a 500 ps UP pulse pulled NG from 0.25 V to 0.18 V, and the sink then delivered too little charge during DN (19.1 fC per cycle against 16.3 fC). Fixed by a 100 ns low-pass on the VCTRL input of the pairs.

**Low-pass loaded VCTRL.** The first low-pass (100 kohm, 1 pF) drew about 0.2 uA from VCTRL while VCTRL ramped, which showed up as a charge error of -1.6 fC per cycle. Fixed by 1 Mohm and 0.1 pF.

**Random mismatch at 40 nm.** With 128-fin devices at 40 nm and a quarter-scale replica, 20 seeds gave 17 % sigma UP/DN mismatch and 9 % sigma Icp. Fixed in part by 300 nm devices and a half-scale replica (7.7 % and 5.1 % with the same draws), at the cost of headroom at VCTRL 0.50 V (ss).

## Open items

- Random UP/DN mismatch of 9.5 % sigma (tt) and 12.5 % (ff). A full-scale replica would take off about a fifth of it for another 20 uA.
- Icp falls 10 % at VCTRL 0.50 V (ss) and 19 % at the top code, which enters the loop-gain spread.
- The replica loop was checked in transient only. Its phase margin was not measured with an AC loop break.
