# Charge pump (cpump)

## Design

The pump steers two always-on currents. A PMOS source (Nsrc) mirrors the IPUMP diode (Nref) 1:1, and UP/UPB switch it either into VCTRL or into a dummy node. An NMOS sink (Nsnk) of the same size is steered by DN/DNB in the same way. Because neither source ever turns off, the charge shared at a switching edge comes only from the difference between the dummy node and VCTRL, and a follower keeps that difference small.

Nref, Nsrc and the replica's source are self-cascode pairs: the long device at VDD (900 nm) carries a wide 40 nm device on its drain, with both gates on IPUMP. A single kit device moves its current by 5 to 7 % per 0.2 V of drain voltage at any length from 100 nm to 2 um (DC sweeps of one 8-fin device at 25 C), and the diode's drain sits at its own VSG (0.12 to 0.35 V below VDD over codes and corners) while the source's drain sits near VCTRL. The top device takes up that difference. The bottom devices' drains (MREF, MSRC) sit 58 to 156 mV below VDD and within 2.3 mV of each other at tt and ff, so the source carries what the diode carries at every code. At ss and code 1 the diode's top device has only 39 mV across it and MREF is 14 mV away from MSRC, which leaves the source 3.3 % above the diode.

The sink is not a plain PMOS-to-NMOS mirror. With no room for cascodes, a plain mirror gives a source current that falls and a sink current that rises as VCTRL goes up, and the two differ by several percent at the ends of the compliance range (0.20 to 0.50 V, from the plan's "Loop"). We therefore mirror IPUMP into a half-scale replica leg (source, two switches held on, sink) and let an error amplifier set the sink gate NG until the replica midpoint X sits at VCTRL. The main sink shares NG, so at any VCTRL it carries what the main source carries. The NG diode gets a fixed 5 uA from IPUMP (which alone sets the sink to 40 uA), and the error amplifier adds or removes current around that.

The error amplifier has a PMOS and an NMOS input pair so that one of them works at either end of the range. Each pair is folded through a mirror so that only its differential current reaches NG. When a pair runs out of headroom it then drops out of the loop instead of shifting the NG current. VCTRL reaches the pairs through a 1 Mohm and 0.1 pF low-pass (100 ns), so the loop follows the slow VCTRL and ignores the ripple of each pulse. The 10 pF on X is the dominant pole of the replica loop.

The dummy node follower is a gm-summing amplifier with both input pair types (10 uA tails) in unity feedback, with 1 pF on the dummy node to carry a pulse that the follower can't follow.

PRESET/PRESETB close two transmission gates that tie VCTRL and VC1 to VMID. Each gate is 48 fins of each type at minimum length, about 90 ohm at VMID. The 1 kohm VMID source sets most of the preset time, as shown below.

The leaf cells are xschem schematics drawn with wires. The core shows the mirrored source at the top and the sink at the bottom, each steered by its pair of switches into VCTRL (right) or the dummy node (left). The follower is drawn as its two five-transistor amplifiers side by side, and the replica cell as the input low-pass, the PMOS and NMOS error pairs with their folding mirrors, the NG diode, the replica leg and the NB bias, from left to right.

### Sizes

| Device | Size | Reason |
|---|---|---|
| Nref, Nsrc | 900 nm, 768 fins | the W/L of 300 nm and 256 fins, which gives low overdrive for headroom at VCTRL 0.5 V, with three times the fins for the Icp spread (2.1 % sigma per device at ff, code 12) |
| Nsnk | 600 nm, 512 fins | the W/L of 300 nm and 256 fins with twice the fins, not three times, to hold down the capacitance on NG |
| Nrefcas, Nsrccas | 40 nm, 512 fins | self-cascode tops, wide so that they leave the bottom devices most of the headroom |
| Nrsrc (replica) | 900 nm, 384 fins | half scale keeps the current density of the main leg |
| Nrsnk (replica) | 600 nm, 256 fins | half of Nsnk |
| Ndiode (NG diode) | 600 nm, 64 fins | 5 uA at the current density of Nsnk |
| Nrsrccas (replica) | 40 nm, 256 fins | half of Nsrccas |
| Steering switches | 20 nm, 16 fins | small drop at the end of the range where the source or sink has least headroom |
| Replica switches | 20 nm, 8 fins | half of the steering switches |
| Error pairs | 40 nm, 32 fins, 20 uA tails | enough loop gain to hold X within 3 mV of VCTRL |
| Cx | 10 pF | dominant pole of the replica loop |
| Follower | 40 nm, 16-fin pairs, 10 uA tails | sources and sinks up to 20 uA into the dummy node |
| Preset gates | 20 nm, 48 fins each | about 90 ohm, small beside the 1 kohm of VMID |

Every other PMOS gated by IPUMP (the error amplifier's and the follower's tails, Nbase and Nbiasp) keeps 300 nm, its fins and no top device, so its W/L against Nref is what it was before Nref was made longer. The length difference leaves these tails 1.7 to 2.1 % below their former currents (operating points of benches/bias/bias_icp.sp at code 12, tt, ss and ff). The self-cascode diode needs a few millivolts more VSG than a single device, so these tails and Nbase carry 10 to 14 % more than before the pairs (code 12, tt and ss). Their currents are not matched to the pump's.

## Interface

| Port | Function |
|---|---|
| UP, UPB | UP high steers the source into VCTRL, UPB is its complement |
| DN, DNB | DN high steers the sink to VCTRL, DNB is its complement |
| IPUMP | gate of the reference diode, the bias block sinks Icp from it |
| VCTRL | pump output, into the loop filter |
| VC1 | node between R and C1 of the loop filter, preset only |
| PRESET, PRESETB | PRESET high ties VCTRL and VC1 to VMID |
| VMID | preset voltage, about VDD/2 |
| VDD, VSS | supply |

## Results

The development decks design/cpump_dc.sp (VCTRL and VC1 forced, one DC sweep each for UP on, DN on and both off), cpump_mc.sp (delvtrand on every device, sigma 25 mV/sqrt(fins), setseed 1 to 20) and cpump_tb.sp (pulse charge and preset at 100 MHz, 20 ps edges into the driver inputs, trap with a 2 ps limit) run with `python3 design/devrun.py`. They write waveforms only. The figures once read from them came from analysis scripts that were not kept, so they are no longer given here. A pulse run takes 170 to 220 s of CPU, a static sweep under 1 s and the 20 seeds 6 to 9 s.

What they showed, and what holds for the design: the replica loop keeps the systematic UP/DN mismatch small over the whole range at every corner, the charge per cycle follows Icp times the width difference, and the random mismatch from the Vt offsets between the main and replica legs is far larger than the systematic part. In the locked loop the mismatch current flows only while both switches conduct (the reset pulse), so it sets a static phase offset but not the loop gain, while the spread of Icp does change the loop gain.

The preset time is set by the VMID source. With ideal switches, R_VMID (C1 + C2) is 43 ns at tt and 55 ns at ss from the design values, and settling from 0.20 V to 1 mV takes five of those time constants. After a preset the dummy node sits above VCTRL and recovers over a few hundred nanoseconds, so the first cycles after release share a little more charge.

The DC sweeps of design/cpump_dc.sp (`python3 design/devrun.py design/cpump_dc.sp --corner C --set IPUMP=I`, IPUMP from an ideal source, read from its up.txt) give the source current against IPUMP over VCTRL. The sink follows within 0.3 % everywhere except at 0.50 V at ss (1.4 % at 77.5 uA). The sweeps were made with the mirror devices at 300 nm and 256 fins and were not repeated after they were made larger at the same W/L (below).

| UP current against IPUMP | VCTRL 0.20 V | 0.28 V | 0.35 V | 0.42 V | 0.50 V |
|---|---|---|---|---|---|
| 30 uA (code 12), tt, single 300 nm devices | +2.5 % | +2.0 % | +0.9 % | −0.7 % | −3.4 % |
| 30 uA, tt, self-cascode pairs | +0.3 % | +0.2 % | +0.1 % | −0.1 % | −0.6 % |
| 30 uA, ss, single / pairs | +3.2 / +0.5 % | +2.3 / +0.3 % | +0.8 / +0.1 % | −1.5 / −0.6 % | −7.4 / −5.1 % |
| 30 uA, ff, single / pairs | +2.8 / +0.4 % | +2.4 / +0.3 % | +1.4 / +0.2 % | −0.1 / −0.0 % | −2.3 / −0.3 % |
| 77.5 uA (code 31), tt, single / pairs | −0.2 / −0.1 % | −0.7 / −0.1 % | −1.6 / −0.3 % | −3.3 / −0.6 % | −7.5 / −2.7 % |
| 77.5 uA, ss, single / pairs | −1.1 / −0.4 % | −2.3 / −0.8 % | −4.5 / −2.1 % | −9.3 / −6.6 % | −22.3 / −20.9 % |
| 77.5 uA, ff, single / pairs | +0.5 / +0.0 % | +0.3 / +0.0 % | −0.4 / −0.1 % | −1.7 / −0.3 % | −3.9 / −0.6 % |

Over the centring window (0.28 to 0.42 V) at code 12 the pairs move the current by at most 0.9 % at any corner, where the single devices moved it by 2.5 to 3.8 %, and they lose no range at either end.

The pump's current against its code comes from the bias bench (benches/bias/bias.py, doc/notes/bias.md), which reads the UP and DN current at every ICP code with VCTRL at VMID, against code x IREF/4 with IREF the nominal 10 uA/rspread. With the self-cascode sources (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/bias/bias.py`, schematic transistors) the worst error is −1.38 % at tt and −3.51 % at ss, both at code 31, and +0.68 % at ff at code 1. Of the −3.51 %, 2.53 % is the bench's IREF mirror. Before the pairs the worst error was +4.53 % at tt, +7.51 % at ss and +5.17 % at ff, all at code 1. The release of pump, detector and filter is in doc/notes/pfd.md.

The model bench (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py`, pump and bias on schematic transistors, loop from the model) was run with the pairs at tt and ff. Its pump runs give Icp at code 12 of 29.77 and 29.66 uA at VCTRL 0.28 and 0.42 V at tt, and 35.38 and 35.25 uA at ff. Against the same pump run (model_blocks.pump_job at code 12) of the tree before the pairs, the loop gain at code 12 moves by −1.7 % at 0.28 V, −0.8 % at 0.35 V and +0.6 % at 0.42 V at tt, by −2.3, −1.2 and +0.4 % at ss, and by −1.8, −1.0 and +0.3 % at ff. The pairs take out the slope over VCTRL, so the low end of the window moves most.

| Model bench, with the pairs | tt | ff | Before the pairs (README, sign-off run), tt / ff |
|---|---|---|---|
| UP/DN mismatch (1 sigma), static offset (3 sigma), spur | 8.56 %, 21.4 ps, −84.4 dBc | 10.60 %, 19.6 ps, −84.6 dBc | 8.4 % / 10.5 % |
| Icp spread from the 20 seeds (1 sigma) | 6.82 % | 8.34 % | 4.3 % / not given |
| Loop gain against nominal, code 12, Icp ±3 sigma | 0.77 to 1.37 | 0.77 to 1.47 | 0.84 to 1.31 / 0.86 to 1.39 |
| Closed-loop bandwidth, lowest and highest | 2.94, 5.75 MHz | 2.94, 6.19 MHz | 3.23, 5.44 / 3.30, 5.78 MHz |
| Peaking, reset to LOCK, jitter | 1.12 dB, 3.68 us, 3.85 ps | 1.37 dB, 3.15 us | 1.06 dB, 3.66 us, 3.83 ps / 1.27 dB, 3.13 us |

The wider gain range and the 6.19 MHz at ff, over the specification's 6 MHz, come from the Icp spread that the bench takes from its seeds, and the pairs do not cause it. The seeds draw their offsets in netlist order, so the three new devices change every later device's draw. With the new devices drawn last (a copy of the tree with that order), the pump run gives an Icp spread of 4.37 % at tt and 5.44 % at ff, against 4.33 and 5.41 % for the tree before the pairs, and UP/DN mismatch of 7.72 and 9.52 % against 8.17 and 10.10 %. Summing the shifts of the UP current at code 12 for a one-sigma offset of each device in turn (operating points of bias_icp.sp) gives 6.35 % before and 5.96 % after the pairs at tt, 7.93 and 7.40 % at ff, and 4.85 and 4.61 % at ss. The largest parts are the bias reference's bottom devices (3.7 %) and Nref and Nsrc (2.8 % each). The earlier 20-seed figures were therefore low by chance, and the highest bandwidth at ff had less margin than the sign-off run showed. The bench's spread is that of the mean of UP and DN, whose sums are higher still (below).

### Icp spread

The loop gain moves with Icp, and the model bench takes Icp's random spread from its 20 seeds as the spread of the mean of UP and DN. The devices that set it are the bias legs' bottom devices, which copy IREF into IPUMP, Nref and Nsrc, which copy IPUMP into the source, and Nrsrc, Nrsnk and Nsnk, which copy the source into the sink through the replica. Nref, Nsrc, Nrsrc and the bias bottom devices therefore have three times the fins and the length of their former sizes, and Nsnk, Nrsnk and the NG diode twice. Because every W/L is unchanged, the operating points are those of the smaller devices (IPUMP at 414.4 against 413.4 mV and MREF at 604.8 against 603.8 mV at code 12 at tt), and the bias bench's weights, release step and settling hold (bias notes).

The table gives the spread at code 12 by summed sensitivities, that is the root of the summed squares of Icp's shift for a one-sigma offset of each device in turn (operating points of benches/bias/bias_icp.sp with VCTRL at VMID, schematic transistors), and from the model bench's 20 seeds (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py`, figure icp_sigma_n4_pct).

| Icp spread (1 sigma), code 12 | tt | ss | ff |
|---|---|---|---|
| Summed sensitivities, UP alone, before / after | 5.96 / 3.58 % | 4.61 / 2.79 % | 7.40 / 4.44 % |
| Summed sensitivities, mean of UP and DN, before / after | 6.85 / 4.35 % | 5.33 / 3.41 % | 8.45 / 5.35 % |
| 20 seeds, before / after | 6.82 / 4.53 % | not run / 3.63 % | 8.34 / 5.50 % |

After the change the largest parts at ff are NbotREF (2.67 %), Nrsnk (2.56 %), Nref (2.08 %), Nsnk (1.88 %) and Nrsrc (1.50 %). UP and DN differ mostly through the sink side, so the random UP/DN mismatch falls with the spread. At ss the model bench gives the same lock time as the README's sign-off run (4.61 us) and a lowest bandwidth of 2.89 MHz against 3.01 MHz there. Of the lowest loop gain at ss (0.75), Icp at −3 sigma makes a factor 0.89, and the rest comes from Kvco and Icp at the ends of the centring window.

| Model bench, larger mirror devices | tt | ss | ff |
|---|---|---|---|
| Icp at code 12, VCTRL 0.28 and 0.42 V | 29.77, 29.67 uA | 25.57, 25.37 uA | 35.38, 35.26 uA |
| UP/DN mismatch (1 sigma), static offset (3 sigma), spur | 5.83 %, 14.5 ps, −88.3 dBc | 4.56 %, 15.9 ps, −88.7 dBc | 7.19 %, 13.3 ps, −88.7 dBc |
| Loop gain against nominal, Icp ±3 sigma | 0.90 to 1.25 | 0.75 to 1.10 | 0.86 to 1.37 |
| Closed-loop bandwidth, lowest and highest | 3.50, 5.18 MHz | 2.89, 4.52 MHz | 3.30, 5.68 MHz |
| Peaking, reset to LOCK | 1.01 dB, 3.66 us | 0.96 dB, 4.61 us | 1.27 dB, 3.14 us |
| Jitter | 3.81 ps (pump part 0.44 ps) | judged at tt only | judged at tt only |

PS, the source's switching node, keeps 5.8 fF at tt, because the source's top device is unchanged. NS, the sink's, goes from 13 to 49 fF, but it only moves by the difference between DUMMY and VCTRL when DN switches, which the follower keeps small. MSRC, behind the source's top device, goes from 7 to 47 fF. The slow nodes take the most: IPUMP from 0.29 to 1.59 pF, NG from 82 to 305 fF and IREF from 31 to 213 fF (gate and drain capacitances of the devices on each node at code 12, tt; ss and ff scale alike). The steering switches and so the detector's load are unchanged. The reset pulse (83.1 ps at tt, 61.5 ps at ff) and the PERR window come from decks of the detector alone, and the reset pulse reads as before. The release step of the bias bench, whose deck holds the pump, stays at 0.020, 0.023 and 0.052 mV at tt, ss and ff. A 100 mV step of VCTRL with UP and DN on (a transient of benches/bias/bias_icp.sp's circuit, tt and ss) moves NG and the replica's X the same way with the new and the former sizes. NG dips by 30 mV at tt and 35 mV at ss (28 and 34 mV before), is within 1.5 mV of its end value 400 ns after the step and does not ring, and X stays within 7.9 mV of its low-passed VCTRL. The step reaches the loop through the 100 ns low-pass, so this is no measure of the loop's phase margin.

## Design failures

**Plain mirror mismatch.** The plan had the sink made by a PMOS-to-NMOS mirror. A DC sweep of the two mirrors alone (128 fins, 40 nm, tt and ss) showed source and sink several percent apart at the ends of VCTRL 0.20 to 0.50 V, because FinFET output conductance is high and there is no headroom for a cascode. Fixed by setting the sink gate from the replica loop. The PMOS-to-NMOS mirror now only biases the NMOS tails (Nbiasp into Nbias).

**Replica loop off centre at the range ends.** Both error pairs first fed NG directly, so when one pair lost its tail current at a range end, its half of the tail current disappeared from NG and the loop had to swing X a long way to make up for it, which left a mismatch at 0.20 V. Fixed by folding each pair through a mirror, so that only differential current reaches NG.

**NMOS pair in triode at VCTRL 0.50 V (ss).** The NMOS pair drain sat at NG, below its own source, and left a mismatch at 0.50 V. Fixed by taking the pair current out through a PMOS mirror (Namirror, Nafold) into the fold of the PMOS pair.

**Replica loop followed the pulse ripple.** With VCTRL wired straight to the error pairs, the step on VCTRL during a 500 ps UP pulse pulled NG down, and the sink then delivered too little charge during DN. Fixed by a 100 ns low-pass on the VCTRL input of the pairs.

**Low-pass loaded VCTRL.** The first low-pass (100 kohm, 1 pF) drew current from VCTRL while VCTRL ramped, which showed up as a charge error in every cycle. Fixed by 1 Mohm and 0.1 pF.

**Random mismatch at 40 nm.** With 128-fin devices at 40 nm and a quarter-scale replica, the seeded runs gave about twice the UP/DN mismatch of the present pump. Fixed in part by 300 nm devices and a half-scale replica, at the cost of headroom at VCTRL 0.50 V (ss).

**Source offset at low codes.** The bias bench's pump weights (icp_weight) read +4.53 % at code 1 at tt, +7.51 % at ss and +5.17 % at ff, falling with the code to −2.56 % at code 31 at tt. Operating points of the pump-weights deck (benches/bias/bias_icp.sp, with the device currents and node voltages printed at codes 1, 2, 12 and 31) split the UP error at code 1 as below. The sink follows the replica source, whose drain sits where Nsrc's does, so DN agreed with UP within 0.05 % at tt and ff.

| Part of the code-1 error | tt | ss | ff |
|---|---|---|---|
| Bench's IREF mirror, current at the pin | −1.09 % | −2.53 % | −0.18 % |
| Bias legs against the reference unit (drains at IPUMP, 0.507 V at tt, against 0.383 V at IREF) | +0.28 % | +0.37 % | +0.28 % |
| Leakage of the 30 off units into IPUMP | +0.06 % | +0.67 % | +0.03 % |
| Nsrc against the IPUMP diode Nref | +5.33 % | +9.63 % | +5.02 % |
| Drop across Nref, its own VSG, and across Nsrc | 0.193, 0.354 V | 0.120, 0.328 V | 0.238, 0.378 V |

So the pump's own 1:1 mirror made the error. A single kit device changes its current by 5 to 7 % per 0.2 V of drain voltage at any length from 100 nm to 2 um, and the diode's drop follows the code while Nsrc's follows VCTRL. At code 31 the diode's drop (0.332 V at tt, 0.301 V at ss) exceeds Nsrc's (0.277 and 0.239 V), so Nsrc carried 1.43 % and 2.41 % less, and with the bench's mirror ss read −5.02 % there as well. The replica's X sat within 1 mV of VCTRL, and the steering switch dropped 4 mV at code 1 and 81 mV at code 31 at tt with its half-size copy in the replica dropping the same, so neither added to the error. The off steering switch takes 8 to 20 nA from VCTRL at ss, which is why UP and DN differ there by 0.6 %. Fixed by the self-cascode pairs in Nref, Nsrc and Nrsrc (Nrefcas, Nsrccas, Nrsrccas): Nsrc against Nref is now +0.59 % at code 1 and −0.22 % at code 31 at tt, +3.33 and −0.86 % at ss, +0.53 and −0.14 % at ff, from the same operating points.

**Icp spread over the loop-gain window.** With the self-cascode pairs, the model bench's 20 seeds gave an Icp spread of 6.82 % at tt and 8.34 % at ff, and the highest closed-loop bandwidth at ff rose to 6.19 MHz, over the specification's 6 MHz. The bench takes the spread from the mean of each seed's UP and DN currents, so the sink's devices count as well as the source's. Summing the shifts of that mean for a one-sigma offset (25 mV/sqrt(fins)) of each device in turn, from operating points of benches/bias/bias_icp.sp at code 12 with VCTRL at VMID, gives 6.85 % at tt and 8.45 % at ff. The seeds were therefore close to the expected spread, and the sums of the UP current alone (5.96 and 7.40 %) had understated it. At ff the largest parts were the reference leg's bottom device NbotREF (4.53 %), the replica sink Nrsnk (3.58 %), Nref (3.54 %), Nsnk (2.66 %), Nrsrc (2.57 %) and the bottom devices of the ICP3 and ICP2 legs (2.22 and 1.57 %). Fixed by more fins at the same W/L: Nref, Nsrc, Nrsrc and the bias legs' bottom devices have three times their fins and length, and Nsnk, Nrsnk and the NG diode twice. The sink side stops at twice, because its gates load NG, the non-dominant node of the replica loop.

**Wider mirrors at the old length.** The first attempt put four times the fins into Nref, Nsrc, the replica and the tails at 300 nm, and three times the fins into the bias bottom devices at 640 nm. The summed spread at ff fell to 5.5 %, but the bias bench at ss read +13.5 % at code 1, against +1.4 % before. At 2.5 uA and 125 C the wider Nref left only 41 mV across its bottom device, where the current in weak inversion still follows the drain voltage, so the 11 mV between MREF and MSRC raised the current at code 1 by 8.7 % (operating points of benches/bias/bias_icp.sp at ss with the former bias cells). The lower IREF voltage of the wider bias bottoms (334 against 383 mV at tt) also drew 1.3 to 2.5 % more from the bench's IREF mirror. Fixed by lengthening with the fins, which keeps every operating point.

## Open items

- Random UP/DN mismatch of 5.83 % sigma at tt and 7.19 % at ff with the larger mirror devices (model bench, above), 8.56 and 10.60 % before them. A full-scale replica would take off part of it for another 20 uA.
- The Icp spread at ff is 5.35 % by summed sensitivities, a little over 5 %. Its largest parts are now spread over NbotREF, Nrsnk, Nref, Nsnk and Nrsrc, so a further cut needs all of them larger, and the sink side loads NG.
- design/cpump_mc.sp gives offsets to Nref, Nsrc and Nrsrc but not to their top devices. The model bench's seeds cover every device.
- Icp still falls at VCTRL 0.50 V at ss at the top codes (−20.9 % at 77.5 uA, −5.1 % at 30 uA), where the source runs out of headroom. It enters the loop-gain spread only above the centring window.
- The replica loop was checked in transient only, with the larger NG capacitance by the VCTRL step above. Its phase margin was not measured with an AC loop break.
