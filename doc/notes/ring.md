# Ring

The ring is nine identical current-starved inverters (`ring_stage`) in a loop, with no NAND stage. Each stage is a starve PMOS, a switch pair and a starve NMOS in one stack, so both edges of every node are set by a starved current. The starve gates hang on two bias lines, VBP and VBN, made once for all nine stages by `ring_bias` (the V-to-I `ring_vi`, the CTR centring DAC's legs `ring_ctrleg` with their decoder `ring_ctrdec`, and its filter and output stage `ring_ctrdac`). Every stage output (ring node k) carries a fixed capacitor of 590 fF, a 5-bit binary bank of 68 fF units switched to VSS by B0 to B4, and two identical tap buffers (`ring_tap`). The hand-written block is blocks/ring.sp.

| Port | Direction | Function |
|---|---|---|
| VCTRL | in | loop filter voltage, 0.20 to 0.50 V, frequency rises with it |
| IRING | in | the bias block sinks 20 uA from the diode-connected PMOS on this pin |
| B0 to B4 | in | band code (B0 is the LSB), code 0 has no bank capacitor and is fastest |
| CTR0 to CTR7 | in | centring code (CTR0 is the LSB), frequency rises with it, mid-scale is 128 |
| T0 to T8 | out | tap buffer outputs in phase with ring nodes 0 to 8, one per combiner input pair |
| CKDIV | out | second buffer on node 0, to the divider clock and the band counter |
| VDD, VSS | supply | 0.7 V and ground |

## Bias and V-to-I

The starving current has three parts, and CTR scales all of them by (320 + CTR)/448, 1 at mid-scale. The fixed part and the supply part sum in a static master diode, VBS (`ring_vi`, N9). A DAC of static legs copies VBS into one PMOS summing diode, whose gate reaches a copy into the master VBM through a single RC low-pass of 6.6 us. The fine part comes from two converters on VCTRL, each into a diode of its own (VFP, VFN), and a DAC of PMOS and NMOS legs with the same weights adds it to VBM at once. VBM then feeds the VBP diode and the VBQ diode through 1:1 copies, and VBQ's long-channel PMOS copy (N12) feeds the VBN diode 1:1. A 2 kohm resistor from each of the two diodes to VSS (RU1, RU2) adds a part that CTR does not scale. The VBP and VBN diodes are 128 fins each, so each starve device (768 fins) mirrors its line by 6.

| Part | Source | tt, mid-scale |
|---|---|---|
| Fixed | 12 x IRING through a PMOS mirror (N2, 192 fins at l = 160 nm) into VBS | 240 uA in VBS |
| Supply part | R3 = 2.05 kohm from VDD to VBS | about 150 uA in VBS |
| Static part in VBM | VBS through the static DAC (0.41 at mid-scale), the summing diode, the filter and its 1:4 copy (N4) | about 640 uA |
| Fine | rising half less falling half, each through its DAC (1.65 at mid-scale) | about 0 near VMID |

The fine part is a complementary pair of degenerated converters. An NMOS (256 fins) with R1 = 5.1 kohm to VSS draws current from the PMOS diode VFP (N4) that rises with VCTRL, and a PMOS (512 fins) with R2 = 5.1 kohm to VDD feeds the NMOS diode VFN (N7) with current that falls with VCTRL. The PMOS legs on VFP add to VBM and the NMOS legs on VFN take from it, so the two cancel near VDD/2. Each half keeps the slope up where the other fades, so the sum is nearly linear over the centring window. The PMOS half is twice the NMOS because it fades first at the top of the window at 0.665 V and -40 C. R1 and R2 were 4.75 kohm with the former 1:1 copies at l = 40 nm, and 5.1 kohm gives the same relative gain at mid-scale with the DAC's legs at l = 320 nm (within +0.6, +2.5 and -1.4 % at tt, ss and ff in the dc design runs below).

IRING follows IREF, which comes from a bandgap voltage across a resistor of the same kind, and every resistor here is {R*rspread}, so the fixed part, the supply part and the slope all scale together and Kvco/f does not move with the resistor spread.

The supply part is there for the corners. The frequency of a starved stage follows its current only as far as the switches let it, less with weak switches (ss, 0.665 V) than with strong ones (ff, 0.735 V). The supply part grows with VDD, which is largest exactly where the switches are strongest, so the fine part is a smaller share of the total there.

VBS (1088 fins) and VBM (1792 fins, N6 in `ring_ctrdac`) are l = 1 um, for a low gm/I and a voltage near 0.38 V, where the converters and R3 were designed. N1 and N2 are l = 160 nm for the same reason, which leaves IRING at about 0.31 V, still inside the bias sink's range. The VBP and VBQ copies are 1792 fins at l = 1 um, the former DAC's 448 LSB of four fins, so the lines carry the currents they carried before.

### Bias current

The whole chain after IRING's diode (N1) carries four times the current of the first chain, for the bias noise (see the bias noise below), and the stage currents stay where they were with the per-bit filters. The static DAC, its summing diode and the DUMP branch are new and add about 0.66 mW at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| Stage currents against the DAC with per-bit filters, PRESET off | +0.95 to +1.74 % | -0.27 to +2.78 % | +1.65 to +2.03 % |
| Relative gain of the starve current over VCTRL 0.28 to 0.42 V, CTR 0 / 128 / 255 | 0.527 / 0.569 / 0.584 /V | 0.496 / 0.516 / 0.492 /V | 0.526 / 0.570 / 0.592 /V |
| The same with the per-bit filters | 0.520 / 0.566 / 0.588 /V | 0.475 / 0.503 / 0.498 /V | 0.529 / 0.578 / 0.606 /V |
| Starve current at CTR 0 and CTR 255 against CTR 128, VCTRL 0.35 V | -19.95 / +19.28 % | -17.96 / +15.60 % | -20.64 / +20.43 % |
| The same with the per-bit filters | -20.30 / +19.58 % | -18.84 / +17.24 % | -20.75 / +20.23 % |
| Change of the starve current with PRESET on | +0.08 to +0.11 % | +0.13 to +0.17 % | +0.04 to +0.06 % |
| Bias power, VCTRL 0.35 V, CTR 128 | 2.59 mW (1.93 mW before) | 2.02 mW (1.50 mW before) | 3.41 mW (2.54 mW before) |

The currents are those of one starve device of each kind at VCTRL 0.28, 0.35 and 0.42 V and CTR 0, 128 and 255. These are from the dc run on the final cells; a run before the legs' RCs and with the 8-fin bypass gave the same figures within 0.01 %. With PRESET off they come out a little low, because the gate of the static copy (N4) leaks across the filter resistor. The range is a little smaller at ss, because at 125 C and 0.665 V the static legs and the static copy lose a few percent of their current at CTR 255 (see the failures below).

### Bypass at power-up and restart

The filter has a transmission gate across its resistor (N2 and N3 of `ring_ctrdac`), on while PRESET is on. At power-up the filter capacitor is empty, and the gate lets the copy's gate reach its value in well under a microsecond, so the band search, which starts 0.3 us after the restart, runs on a settled bias. A restart sets CTR to 128 with PRESET on, so the static part follows the new code at once. Without a bypass the current was 0.51 of its final value through the whole band search after power-up, and 8 % low for about 3 us after a restart from CTR 78 (Design review of the ecpll plan, M2).

| Case (PRESET on, CTR 128 at the end) | Error of the starving current 0.3 us later |
|---|---|
| Power-up with the filter capacitor empty | within 0.0043 % at ss with the present 32-fin gate; 0.65 % at ss, 0.021 % at tt and 0.0003 % at ff with 8 fins |
| Restart from CTR 78 | within 0.0001 % at ss with 32 fins; 0.0004 % at tt and 0.0000 % at ff with 8 fins |

When PRESET falls the gate opens and the current moves by at most 0.009 % at ss (32 fins), 0.007 % at tt and 0.005 % at ff (8 fins) in the next 0.45 us. The preset runs at tt and ff were made with the 8-fin gate and before the legs' RCs; the repeat on the final cells stopped at tt at the restart's CTR change, on the IRING node, as the carries runs do (see the failures below). The bias bench's settling figures below are from the final cells at all three corners.

These figures are from schematic transistors, in design runs of the bias alone (design/ring_bias.sp, IRING from a current source, the nine stages' starve devices as load, drains at VDD/2) made by design/ring_bias_design.py:

```
build/venv/bin/python design/ring_bias_design.py dc --csv new.csv
ECPLL_NETLIST=FOLDER build/venv/bin/python design/ring_bias_design.py dc --csv old.csv
build/venv/bin/python design/ring_bias_design.py compare old.csv new.csv
build/venv/bin/python design/ring_bias_design.py preset
```

The second command runs the former bias from a folder holding its netlists and its blocks/ring.sp as ring.sp (here the tree of b750812). The dc runs take VCTRL 0.28, 0.35 and 0.42 V and CTR 0, 128 and 255 at tt, ss and ff with PRESET off and on. The preset run is a transient from power-up with an empty filter and PRESET on (CTR 128), PRESET falling at 1 us, a restart to CTR 78 at 1.5 us, PRESET falling at 3 us, a restart to CTR 128 at 4 us and PRESET falling at 5 us.

## Centring DAC

Every leg of the DAC is one `ring_ctrleg`, drawn for one LSB and placed in blocks/ring.sp with its weight (every device of the cell is `weight` in parallel). A leg holds three parts on one code bit:

- a static leg, an NMOS mirror on VBS (1 fin at l = 1 um an LSB) under a plain switch, into the summing diode;
- a PMOS fine leg on VFP and an NMOS fine leg on VFN (1 fin at l = 320 nm an LSB) into one tail, which an NMOS switch connects to VBM and a PMOS switch to a DUMP node;
- the drive of all three switches: the bit through 250 kohm and 4 fF an LSB (BS).

| Leg | Weight (LSB) | Bit |
|---|---|---|
| Fixed | 320 | VDD |
| CTR0 to CTR5 | 1, 2, 4, 8, 16, 32 | CTR0 to CTR5 |
| Unit 1 | 64 | TH1 = CTR6 or CTR7 |
| Unit 2 | 64 | CTR7 |
| Unit 3 | 64 | TH3 = CTR6 and CTR7 |

The upper two bits are thermometer-coded by `ring_ctrdec`, so the largest carry (63 to 64, 127 to 128, 191 to 192) switches one unit on and the binary legs off, never a binary weight against its sum. The legs give 320 to 575 LSB against 448 at mid-scale.

The static legs switch at the speed of their drive (about 1 ns) and sum into the summing diode (N1 of `ring_ctrdac`, 96 fins at l = 80 nm). Its gate goes through R1 = 330 kohm to C1 = 20 pF (6.6 us at nominal passives, 5.05 us at the low passive corner) and on to the static copy N4, four times the diode, which sources the static part into VBM. This is the one filter of the DAC. It acts on the summed current, so a change of code reaches VBM as a first-order ramp between its two end values, whatever the legs do while they switch, and it sits ahead of the point where the fine part joins, so the VCTRL path has no pole from it. R2 (750 ohm) in the summing diode's drain holds the diode's VSD near that of N4 (VDD - VBM) over the whole code range, so the copy ratio does not move with the code. C1 goes to VDD, as N4's source does.

The fine legs always conduct, and a code bit only steers their tail to VBM or to DUMP. The tail carries the PMOS leg's current less the NMOS leg's, so the two halves always move together. DUMP is an NMOS diode an eighth of VBM's, fed by an eighth of the static copy, so it sits within a few millivolts of VBM and the tail hardly moves when it is steered. The part of a change that arrives at once is the code's step times the net fine current, which is nearly zero at VMID and largest at the window edges. With their sources near 0.38 V, both switches are nearly off while BS crosses the middle of its swing, and for that moment the tail integrates the net current of its leg, again nearly zero at VMID. The RC on BS spreads the charge that the switches couple into VBM over about a nanosecond. Every weight has the same time constant, so in a carry the legs turning on and those turning off couple opposite charges at the same moment.

RU1 and RU2 add a part that CTR does not scale. It acts on the largest relative step as a larger fixed leg would, and it lets the fine part's share of the total grow from CTR 0 to CTR 255, which holds Kvco/f where the ring follows a larger current less closely (ss). The price is range (see "Bands").

### Code changes

The carries design run steps each worst carry up and back from the lower code settled, each code held 25 us, through the real filter, with VCTRL held at 0.28, 0.35 and 0.42 V:

```
ECPLL_JOBS=2 build/venv/bin/python design/ring_bias_design.py carries --vctrl 0.28,0.35,0.42 --hold 25e-6
```

For each change it reads the largest excursion of the starve current beyond the change's two end values (in percent of the final value), the share of the change that has arrived 50 ns after it (the fine part and any kick) and the time for the rest to cover 63 % of the way. The figures below are the worst over the carries and over the NMOS and PMOS starve devices (schematic transistors, one run of the command, read from its waveform files because the command itself stopped).

| Figure (first change of each run, from the lower code up) | tt | ss | ff |
|---|---|---|---|
| Excursion beyond the end values, VCTRL 0.28 V | 0.090 % (127 to 128 only) | **0.451 %** (63 to 64) | not read |
| Excursion, VCTRL 0.35 V | 0.030 % (127 to 128 only) | 0.038 % | not read |
| Excursion, VCTRL 0.42 V | 0.031 % (127 to 128 only) | **0.374 %** (63 to 64) | not read |
| Share of the change at once, 0.28 / 0.35 / 0.42 V | -6.1 / +0.1 / +5.7 % | -7.9 / -1.0 / +6.0 % | not read |
| Time constant of the rest | 6.36 us | 7.66 to 7.67 us | not read |

Every run of this command stopped with "timestep too small" on the IRING node in one of its two changes, with trap and with gear, most often in the change back down, and at ff in the first change of every run. The table holds the first change of each run that finished it: at tt the 127 to 128 carry at each level, at ss every carry but 15 to 16, and nothing at ff. The ss figures at the window edges miss the 0.25 % of the row. The excursion there is a bump of about 3 ns at the steering pairs' crossing (+0.52 % at 3 ns after 63 to 64 at 0.28 V, PMOS starve device), and at VMID it stays under 0.04 %. Its cause is under the failures below ("Steering pairs open at the crossing").

R1 and C1 give 6.6 us at tt, 8.35 us at ss and 5.05 us at ff by arithmetic. The runs read 6.36 us at tt and 7.66 us at ss, 4 and 8 % short, which we have not traced (the off bypass gate and N4's gate leakage both load R1). The same shortfall at ff would leave about 4.8 us, under the 5 us of the plan; ff has not been read. The share at once is the code's step times the net fine current, as expected: nearly zero at VMID and 6 to 8 % of the step at the window edges, negative at 0.28 V where the falling half is the larger.

The bias bench runs the same carries at VMID from its own IREF mirror with 20 ps code edges, and runs the measured trajectory through the loop model at loop gain 0.8 (`ECPLL_CORNER=C ECPLL_JOBS=2 build/venv/bin/python benches/bias/bias.py`, one run at each corner, schematic transistors and the loop model):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ctr_glitch_pct, worst change | 0.133 % (128 to 127) | 0.140 % (128 to 127) | 0.100 % (128 to 127) | at most 0.25 % |
| ctr_kick_ps, worst change | 8.9 ps (15 to 16) | 8.1 ps (16 to 15) | 9.4 ps (15 to 16) | at most 50 ps |
| bias_settle_pct, worst of power-up and restart from CTR 78 | 0.0004 % | 0.0012 % | 0.0015 % | at most 0.5 % |
| Carry runs finished with gear after trap stopped | 192 to 191, 16 to 15 | none | 128 to 127, 64 to 63, 191 to 192, 192 to 191, 32 to 31 | |
| With the per-bit filters (README) | 8.05 %, 1359 ps, 0.0005 % | 7.61 %, 1136 ps, 0.015 % | 9.01 %, 1729 ps, 0.0012 % | |

The worst glitch at VMID is the short bump at the steering pairs' crossing, and the kick is the ramp of the filter with the small step of the fine part at once.

The release and pump figures of the bench are those of the bias block and did not move (release_step_mv 0.020 mV and icp_weight_error_pct 4.53 % at tt, against 0.020 mV and 4.53 % before).

## Bias noise

Every starve device mirrors the same two bias lines, so any noise current in the bias moves all nine stages at once, and in the model bench it is the largest source of jitter by far. The model bench forms one output from both lines, the mean relative change of a stage's PMOS and NMOS currents with each line weighed by its own gain, and refers it to VCTRL (benches/model/model_ringnoise.sp).

The DAC's filter (R1 and C1 of `ring_ctrdac`, 6.6 us) removes the noise of IREF, the bias block's mirrors, N1, N2, R3, VBS and the static legs above about 25 kHz. R4 and C5, which filtered N2's gate in the former bias, are therefore gone, and with them the 1.65 Mohm node that made the operating point hard to find at -40 C. What is left is the noise of everything after the filter: R1 through N4, N4 itself, the converters and the fine legs, VBM and its copies, the VBP, VBQ and VBN diodes and the VBN copy. Before, N2, R3, the master and every DAC leg were after the filters as well. The fine legs carry the same currents at the same gm/I as the former 1:1 copies at l = 40 nm, so their thermal noise is the same, with eight times the gate area for less flicker noise. N4 is l = 80 nm, the longest its gate leakage across R1 allows (see the failures below). R1 is 330 kohm with 20 pF rather than a larger resistor with a smaller capacitor, because its noise at N4's gate above the corner falls with the square root of R1 at a given time constant.

With N2, R3, the master and every static leg now behind the filter the bias term fell from 3.59 to 3.46 ps at tt, and the jitter from 3.82 to 3.68 ps, in a model bench run of the present bias (`ECPLL_CORNER=tt ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py`, schematic transistors and the loop model, last column below). R1's noise through N4 and the DAC's own contribution were not broken out. The last column also has the self-cascode pump, whose term is smaller (pump notes). The model bench was not run at ss and ff outside the sign-off run.

The four times the current of the chain after N1 cut the bias term from 6.31 to 3.59 ps for about 1.4 mW more in the bias block, in development runs of the model bench at tt (`ECPLL_CORNER=tt ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py`, schematic transistors, model estimates by the corrected method of Loop model and noise budget, "Results with the corrected noise budget"):

| Figure at tt | Former current | Four times the current, per-bit filters | Present bias, one filter on the static part |
|---|---|---|---|
| jitter_ps | 6.45 ps | 3.82 ps | 3.68 ps |
| jitter_bias_ps | 6.31 ps | 3.59 ps | 3.46 ps |
| Bias noise at VCTRL, 1 MHz | 88.0 nV/rtHz | 51.8 nV/rtHz | 48.7 nV/rtHz |
| Pump / filter / ring devices / reference | 0.64 / 0.90 / 0.70 / 0.16 ps | 0.64 / 0.90 / 0.72 / 0.16 ps | 0.44 / 0.92 / 0.72 / 0.17 ps |

The bench takes the ring's sensitivity from its impulse response and the device noise from ngspice .noise at the cycle's bias points.

The earlier attempts were run by the bench's first method, which added the VBN and VBP noise in amplitude as fully correlated and overstated the bias term (Design review of the ecpll plan, M5). Their figures compare with each other but not with the table above. The same cells as attempt 4 give 6.45 ps by the corrected method.

| Attempt | What was changed | jitter_ps | jitter_bias_ps | Power at tt |
|---|---|---|---|---|
| 1 | the reworked ring before the DAC (IRING mirrored by 2.75 into VBN, 1:48 into the stages) | 17.54 | 17.44 | 4.06 mW |
| 2 | the first ring with the DAC: filtered fixed part and DAC lines, master diode at l = 1 um, diodes at twice the current (1:24) | 8.96 | 8.78 | 4.30 mW |
| 3 | attempt 2 with the VBP and VBN diodes at three times the former current (1:16), master 172 fins, R3 7 kohm | 8.00 | 7.81 | about 0.09 mW more than attempt 2 |
| 4 | attempt 2 with an unscaled part (8 kohm from VBP and VBQ to VSS), fixed legs of 320 LSB, master 272 fins, converters at 19 kohm | 7.59 | 7.36 | 4.44 mW (ring bench) |

The attempts used `ECPLL_CORNER=tt ECPLL_JOBS=4 python3 benches/model/model_bench.py`. Attempt 3 was a model-bench run only, from a copy of the cells with the three changes. It also moved the loop (bandwidth 2.86 to 4.85 MHz against 3.28 to 5.06 MHz for attempt 2), so it was not taken. Attempt 4 with the chain after N1 at four times its current and the bypass gates gave 3.82 ps by the corrected method. An earlier breakdown of the bias noise by device came from runs whose scripts were not kept, and was removed for that reason.

## Stage sizes

The starve devices are 768 fins at l = 40n. The long channel is for flicker noise, and the width is set by edge matching. The switch pair is 1728 fins each at l = 20n. It is sized so that even on the slow ring edge, when the switch gate is only part way up, the switch conducts far more than the starve device, so the starve device sets the edge. The first stage had 288-fin switches and followed its current only a quarter of the way (Kvco/f 0.31 /V at tt from a V-to-I whose own gain was 1.2 /V), which is why its Kvco/f fell to 0.27 /V at ss. The wider switches also put their gate capacitance on the node, which replaces part of the fixed capacitor, and lower the threshold offset that the next node is compared against.

Bank switch k is 16 x 2^k fins, so the switch RC stays well under a stage delay for every weight. Besides the bank, the node carries its 590 fF capacitor and the gates and junctions of the stage, the taps and the next stage, and the whole bank spans a little over 3 to 1 in frequency (the span of the 32 bands in the ring bench, README).

The tap buffer is a 200-fin inverter followed by a 32-fin inverter. The first inverter is large for the same reason as the switch pair. It sees the slow ring edge, and its threshold offset becomes tap delay. The second inverter drives two NAND2 inputs of the combiner and 1 fF of wire. Node 0's second buffer drives CKDIV, and nodes 1 to 8 drive identical buffers into 2 fF dummies, so every ring node has the same load.

## Oscillator gain

Kvco/f is taken from two levels 80 mV apart around 0.28 V (0.24 and 0.32 V) and around 0.42 V (0.38 and 0.46 V), in the bands nearest 300, 400 and 500 MHz at VMID, and is the slope over the geometric mean of the two frequencies. The present ring's figures, with CTR at mid-scale and at both ends, are in the results table under Bands. The table below is from the ring before the DAC, kept for its crossings, which have not been run again. The crossings were run with design/ring_kvco.py, which runs the ring bench's deck and levels at a corner's process and passives with the other temperature or supply:

```
ECPLL_CORNER=ss python3 benches/ring/ring.py
python3 design/ring_kvco.py ss_cold 2 6 12
python3 design/ring_kvco.py ff_hot_low 12 18 29
python3 design/ring_kvco.py ss 0 31
python3 design/ring_kvco.py ff 0 31
```

All figures are from schematic transistors. The bench picks the bands nearest 300, 400 and 500 MHz at VMID from its own table. At the crossings the bands named in the command are those nearest the targets there (for example band 12 runs at about 494 MHz at VMID at ff, 125 C, 0.665 V), and the last two rows are the fastest and slowest bands.

| Run | Models, temperature, supply | Bands | Kvco/f at 0.28 V (/V) | Kvco/f at 0.42 V (/V) |
|---|---|---|---|---|
| ring bench, tt | TT, 25 C, 0.70 V | 19, 11, 6 | 0.561, 0.563, 0.559 | 0.514, 0.516, 0.513 |
| ring bench, ss | SS, 125 C, 0.665 V | 12, 6, 2 | 0.522, 0.518, 0.501 | 0.473, 0.470, 0.454 |
| ring bench, ff | FF, -40 C, 0.735 V | 29, 18, 11 | 0.571, 0.574, 0.575 | 0.532, 0.536, 0.537 |
| ring_kvco.py ss_cold | SS, -40 C, 0.665 V | 12, 6, 2 | 0.564, 0.560, 0.544 | 0.488, 0.486, 0.471 |
| ring_kvco.py ff_hot_low | FF, 125 C, 0.665 V | 29, 18, 12 | 0.537, 0.541, 0.542 | 0.482, 0.486, 0.488 |
| ring_kvco.py ss | SS, 125 C, 0.665 V | 0, 31 | 0.486, 0.516 | 0.438, 0.464 |
| ring_kvco.py ff | FF, -40 C, 0.735 V | 0, 31 | 0.544, 0.570 | 0.506, 0.531 |

Over all of these Kvco/f ran from 0.438 to 0.575 /V, 1.31 to 1, against at least 0.35 /V and at most 1.4 to 1. The lowest value is the fastest band at ss at the top of the window, where the switches take the largest share of the stage's resistance. Within one band Kvco/f falls by about 10 % from 0.28 to 0.42 V, because the fine part is nearly linear in VCTRL while the total current grows. 

## Mismatch

design/ring_mismatch.py runs design/ring_mismatch.sp. It builds 21 chains in one run, each a shaping stage, the stage under test, a next stage and a tap buffer under test, all from the leaf netlists. The driver copies `ring_stage` and `ring_tap` with a delvtrand parameter on every device and draws offsets of 25 mV/sqrt(fins) (sigma) from the named seeds 1001 to 1020, one chain per seed plus a nominal chain. Stage edge delay is taken from the input crossing to the output crossing at VDD/2, and tap delay from the ring node to the tap output. Each tap output carries the combiner's measured input (6.3 fF) and 1 fF of wire.

```
ECPLL_CORNER=ss ECPLL_CELLS='ring_*' python3 design/ring_mismatch.py --code 1
```

The figures below are from schematic transistors at ss (SS models, 0.665 V, 125 C), band code 1 (the band that holds 500 MHz at ss), VCTRL 0.35 V, one run of 92 s CPU.

| Edge | Nominal delay (ps) | 1 sigma (ps) | Budget (ps) |
|---|---|---|---|
| Stage, output falling | 103.1 | 0.79 | 0.8 |
| Stage, output rising | 113.6 | 0.40 | 0.8 |
| Tap buffer, rising | 11.4 | 0.31 | 0.6 with the combiner |
| Tap buffer, falling | 17.4 | 0.41 | 0.6 with the combiner |

The stage delays of this bench now match the running ring (about 103 to 108 ps a stage at 465 to 540 MHz in band 1), because the wider switches leave the shared bias lines less disturbed. The relative spread of the falling edge is 0.77 %. Scaled to the 111 ps stage delay of a 500 MHz ring that is 0.85 ps, about 7 % over the budget, against 0.90 ps for the first stage. The rising edge and both tap edges are inside their shares (0.49 ps is left for the tap once the combiner's 0.34 ps is taken).

With the DAC the same command (one run, 86 s CPU) gives 106.5 ps and 0.850 ps (falling), 114.7 ps and 0.413 ps (rising), and 0.312 and 0.427 ps for the tap edges. The falling edge spreads 0.80 %, 0.89 ps when scaled to 111 ps, a little more than before because the bias lines now sit at other voltages. With the present DAC (fixed legs 320 LSB and the unscaled part) and the dummy loads as copies of the divider's input, the same command with ECPLL_CELLS='ring_*,divider_ckin' (one run, 75 s CPU) gives 107.25 ps and 0.864 ps (falling), 114.52 ps and 0.412 ps (rising), and 0.313 and 0.432 ps for the tap edges: 0.81 %, 0.89 ps when scaled to 111 ps. That was the per-bit DAC. With the DAC of one filter on the static part's summed current and the leg with one steering pair (the present bias), the same command with ECPLL_JOBS=1 (one run, 258 s CPU on a machine loaded to about 8) gives 109.74 ps and 0.923 ps (falling), 115.89 ps and 0.426 ps (rising), and 0.317 and 0.455 ps for the tap edges: 0.84 %, 0.93 ps when scaled to 111 ps. The stage is slower at the same VCTRL and its falling edge spreads more, because the bias lines sit at other voltages again; no attempt aimed at this spread has been made since the DAC changed.

## Bands

benches/ring/ring.py measures every band at VCTRL 0.20 and 0.50 V, the bands near the targets at VMID, and the bands nearest 300, 400 and 500 MHz at 0.24, 0.32, 0.38 and 0.46 V for Kvco/f and at VSS and VDD for the frequency bound. How the levels are grouped into runs is described under "Runs, steps and CPU" below. A level waits 5.5 ns after a VCTRL step, and 1.5 ns after a band switch at a held VCTRL (2 ns in the CTR runs); the settling runs under "Cutting the bench" give what each wait leaves. The first level of a run waits 5.5 ns, or 4 ns in the CTR and drift runs, because it also holds the ring's start from its metastable point. After that a level holds 1.12 expected periods, with a margin on the expected frequency: 1.07 on the band formula below in the band table, 1.04 on the table's own frequencies in the later runs at the corner, 1.3 at an extreme before its drift is known and 1.08 after. The frequency is the mean of every whole period of every tap inside that time, and a whole period of some tap fits in 1 + 1/9 periods, because the nine taps' rising edges lie a ninth of a period apart. A run with a level that shows no whole period is run once more with 1.6 times longer levels at the same step, and one that stops with 1.6 times longer levels, the fallback step and a smaller node shunt. Each tap is loaded with the combiner's measured input (6.3 fF) and 1 fF of wire.

The expected frequency in the band table is F_CODE0 / (1 + SPREAD code / 31) times exp(0.53 (VCTRL - 0.35 V)), with F_CODE0 of 730, 569 and 922 MHz and SPREAD of 2.28, 2.35 and 2.08 at tt, ss and ff. The loop and model benches can use the same formula for their first guess of a band.

Under sign-off the pool has 3 workers at each corner (read from SIGNOFF_CORNER), and outside it ECPLL_JOBS workers (2 by default). The runs are at nice 10. The bench prints its CPU time (cpu_s, ngspice and Python together) and writes ring_bands.csv and ring_kvco.csv in its work folder, build/runs/ring-CORNER outside sign-off.

The bench also runs the CTR ends and the drift check (below) and sweeps the bias alone over every CTR code in DC (benches/ring/ring_ctr.sp). CTR cannot step inside a transient, because of its 6.6 us filter, so each run holds one code. The ends run once each, with the three picked bands at VMID and at the four Kvco levels in one transient, the band code stepping at each VCTRL level. The DAC's steps come from the DC sweep as the current of one NMOS and one PMOS starve device on the bias lines (their geometric mean), turned into frequency by the ring's own response to its current between the two ends, d ln f / d ln I (ctr_response, the largest of the three bands). A run that finds no operating point is retried with longer levels and a smaller node shunt, and then with the second bias guess.

The figures below are from schematic transistors with CTR at mid-scale unless named, one development run of the bench at each corner of the present ring, with the cells cut to the bench's sign-off list (tt and ss with 2 workers, ff with 3):

```
ECPLL_CELLS=divider_ckin,ring_ctrdac,ring_ctrdec,ring_ctrlpf,ring_stage,ring_tap,ring_vi ECPLL_CORNER=tt ECPLL_JOBS=2 python3 benches/ring/ring.py   # the DAC with per-bit filters
```

The clean-clone sign-off run of aabbdf8 (README) gave the same figures to the printed digits, with 3481, 3724 and 5133 s of CPU at tt, ss and ff. "Before the unscaled part" is the DAC with the VBN legs and a 392-LSB fixed leg (attempt 4 of the Kvco/f rows below), from the same bench at ss and ff and, at tt, from the bench's functions applied to that run's log.

| Figure | tt | ss | ff | Limit or budget |
|---|---|---|---|---|
| cover_2g7_pct / cover_3g6_pct / cover_4g5_pct | 6.92 / 7.11 / 7.10 | 6.48 / 4.89 / 3.89 | 7.95 / 8.03 / 7.07 | at least 0 |
| overlap_pct | 166.5 | 126.1 | 190.9 | at least 30 |
| reach_2g7_pct / reach_3g6_pct / reach_4g5_pct | 4.21 / 4.26 / 4.07 | 2.68 / 2.65 / 2.43 | 4.75 / 4.93 / 4.86 | at least 0 |
| Bands nearest 300 / 400 / 500 MHz at VMID | 19 / 11 / 6 | 12 / 6 / 2 | 30 / 19 / 12 | |
| f_500_mhz (the 500 MHz band at VMID) | 504.1 MHz | 487.1 MHz | 505.2 MHz | |
| Kvco/f at mid-scale, 0.28 / 0.42 V, the three bands | 0.557 to 0.561 / 0.514 to 0.517 | 0.482 to 0.503 / 0.435 to 0.452 | 0.570 to 0.574 / 0.533 to 0.538 | at least 0.35 |
| Kvco/f at CTR 0, 0.28 / 0.42 V | 0.522 to 0.525 / 0.487 to 0.490 | 0.471 to 0.484 / 0.434 to 0.446 | 0.530 to 0.532 / 0.502 to 0.506 | at least 0.35 |
| Kvco/f at CTR 255, 0.28 / 0.42 V | 0.572 to 0.577 / 0.519 to 0.523 | 0.477 to 0.497 / 0.412 to 0.430 | 0.587 to 0.594 / 0.545 to 0.552 | at least 0.35 |
| kvco_f_min (mid-scale and both ends) | 0.487 | 0.412 | 0.502 | at least 0.35 |
| kvco_f_ratio (mid-scale and both ends) | 1.184 | 1.223 | 1.183 | at most 1.4 |
| kvco_f_ratio before the unscaled part | 1.192 | **1.456** | 1.168 | |
| ctr_range_lo_pct / ctr_range_hi_pct | **-19.9 / +18.8** | **-18.1 / +16.1** | **-20.5 / +19.6** | -25 / +25 |
| ctr_step_pct / ctr_step_min_pct | 0.204 / 0.118 | 0.195 / 0.104 | 0.209 / 0.123 | at most 0.25, above 0 |
| ctr_step_pct before the unscaled part | 0.238 | 0.228 | **0.266** | |
| ctr_response | 0.963 | 0.962 | 0.976 | |
| drift_2g7_pct / drift_3g6_pct / drift_4g5_pct | 13.72 / 12.48 / 11.33 | 11.78 / 9.07 / 13.14 | 15.28 / 15.39 / 16.61 | at least 0 |
| power_500_mw | 4.42 mW | 3.57 mW | 5.91 mW | 4.0 mW at tt (budget) |
| Span of the 32 bands (code 31 at 0.20 V to code 0 at 0.50 V) | 202.5 to 744.6 MHz | 154.9 to 581.5 MHz | 270.0 to 940.8 MHz | |
| cpu_s | 3195 s | 3507 s | 4741 s | 140 min for the three |

The ring bench was run once at ss on the present DAC (`ECPLL_CORNER=ss ECPLL_JOBS=3 build/venv/bin/python benches/ring/ring.py`, schematic transistors). It was stopped after its DAC sweep and before its drift runs, because the DC sweep of the DAC alone took about 25 minutes (see "CTR sweep slow" under the failures), so it printed no figures. The figures below were computed from the frequencies its log printed (band table, mid-scale and CTR-end runs) and from the sweep's output file, with the bench's own functions in benches/lib/bands.py. The drift rows were not reached.

| Figure at ss | Present DAC | Per-bit filters (README, sign-off run of 8608d07) |
|---|---|---|
| cover_2g7 / 3g6 / 4g5 | 6.77 / 6.42 / 5.40 % | 6.42 / 4.89 / 3.93 % |
| overlap_pct | 139.2 % | 132.3 % |
| reach_2g7 / 3g6 / 4g5 | 2.91 / 2.89 / 2.66 % | 2.67 / 2.63 / 2.42 % |
| Bands nearest 300 / 400 / 500 MHz | 12 / 6 / 2 | 12 / 6 / 2 |
| f_500_mhz, span of the 32 bands | 493.2 MHz, 155.9 to 589.7 MHz | 155 to 582 MHz |
| Kvco at the 500 MHz lock point | 229.2 MHz/V | 216.5 MHz/V |
| Kvco/f at mid-scale, 0.28 / 0.42 V | 0.504 to 0.523 / 0.447 to 0.468 /V | |
| Kvco/f at CTR 0, 0.28 / 0.42 V | 0.494 to 0.506 / 0.456 to 0.471 /V | |
| Kvco/f at CTR 255, 0.28 / 0.42 V | 0.474 to 0.493 / 0.407 to 0.426 /V | |
| kvco_f_min, kvco_f_ratio | 0.407 /V, 1.285 | 0.414 /V, 1.22 |
| ctr_range_lo / hi | **-17.2 / +14.3 %** | **-18.2 / +16.0 %** |
| ctr_step_pct / ctr_step_min_pct, ctr_response | 0.202 / 0.082 %, 0.992 | 0.186 / 0.108 % |
| Drift margins | not reached | 11.6 / 9.0 / 7.1 % |
| Supply pushing at 2.7 / 3.6 / 4.5 GHz | 0.265 / 0.252 / 0.213 % per 10 mV | 0.816 / 0.803 / 0.753 % per 10 mV |

The floor and the spread of Kvco/f still hold at ss, but the spread rose from 1.22 to 1.29, because Kvco/f at CTR 255 and 0.42 V is now the lowest (0.407 /V, against a lowest of 0.414 /V before) while that at mid-scale and 0.28 V rose. The range lost about a point each way, from the static path's loss of gain at CTR 255 at ss and the static copy's ratio. The supply pushing fell to about a third, because R3 now feeds VBS, ahead of the filter, so a supply step reaches the ring through R3 only as a 6.6 us ramp (the ring's own response and the lines' diodes remain). The loop sees a Kvco about 6 % higher at the 500 MHz lock point.

Over both CTR ends, both VCTRL levels and the three bands, Kvco/f runs from 0.487 to 0.577 /V at tt, 0.412 to 0.503 /V at ss and 0.502 to 0.594 /V at ff, so the floor and the spread are met at every corner. The unscaled part turns the ring's own fall of Kvco/f at a large current into a small rise at tt and ff (+1 to +3 % at CTR 255 against mid-scale, -5 to -7 % at CTR 0) and leaves a small fall at ss (-1 to -5 % at CTR 255, -2 to -4 % at CTR 0). Before it, Kvco/f at ss fell by 9 to 13 % at CTR 255 and rose by 8 to 12 % at CTR 0.

Kvco/f at the crossings with the DAC, from design/ring_kvco.py with the corner's picked bands (`python3 design/ring_kvco.py ss_cold 12 6 2 --ctr C` and `ff_hot_low 30 19 12 --ctr C` for C = 0, 128 and 255, one worker each, 517 to 636 s of CPU a run), at 0.28 V and 0.42 V:

| Crossing | CTR 0 | CTR 128 | CTR 255 | All, and largest over smallest |
|---|---|---|---|---|
| ss models and passives, -40 C, 0.665 V (bands 12, 6, 2) | 0.522 to 0.537 / 0.456 to 0.468 | 0.555 to 0.574 / 0.477 to 0.495 | 0.565 to 0.589 / 0.480 to 0.501 | 0.456 to 0.589 /V, 1.29 |
| ff models and passives, 125 C, 0.665 V (bands 30, 19, 12) | 0.503 to 0.505 / 0.457 to 0.461 | 0.528 to 0.533 / 0.471 to 0.477 | 0.527 to 0.534 / 0.461 to 0.468 | 0.457 to 0.534 /V, 1.17 |

Both crossings hold the floor of 0.35 /V and the spread of 1.4 to 1. The bands are those the bench picks at the corner, not those nearest the targets at the crossing, which run at other frequencies (for example band 12 at ss and -40 C runs at about 294 MHz at VMID with CTR 128, against 299 MHz at the ss corner). The crossing table under "Oscillator gain" is from the ring before the DAC.

The CTR range misses +-25 % at every corner. The DAC's current range is about -20 % to +19 % at tt (-20.4 to +19.7 % in the DC sweep of the DAC with per-bit filters), and the ring follows 0.96 to 0.98 of it. The present DAC's static path gives up a few percent of its gain at CTR 255 at ss (dc design runs: -17.96 / +15.60 % of the starve current at ss against -18.84 / +17.24 % with the per-bit filters), so at ss the range is about 1.6 points smaller at the top. For a linear DAC the largest relative step, at CTR 0, is one LSB over everything left at CTR 0, so a step of at most 0.25 % needs at least 400 LSB there, and that leaves at most 128 of 528 LSB, -24.2 % and +24.1 % of the current, below and above mid-scale. With the ring's response under 1, +-25 % of f is out of reach for any linear DAC that meets the step row. The unscaled part spends some of that range: it acts as about 490 to 550 LSB at CTR 0 (from the DC sweeps at the three corners), which holds Kvco/f over CTR and leaves the step at 0.21 %. A DAC whose step grows with the code (segments of larger LSB above mid-scale) could reach +-25 % with steps under 0.25 %, and has not been built. The drift rows, which the range is for, are met with at least 9.1 %.

Each way to +-25 % leaves this headroom under the 0.25 % step, by arithmetic on a step that is a constant fraction of f and a ring that follows its current fully (the ring's response of 0.96 to 0.98 needs a slightly larger current range).

| Route to +-25 % | Largest step | Headroom under 0.25 % |
|---|---|---|
| Constant relative step, reset code 128 | 0.225 % (128 steps down) | 11 % |
| Constant relative step, reset code 137 | 0.210 % | 19 % |
| Ninth bit (256 steps each way) | 0.112 % | about 2.2 times |

With a constant relative step +25 % takes only 100 of the 127 steps above 128. The reset code 137 needs the logic's reset code moved, and it stays at 128. The ninth bit doubles the legs. A linear DAC cannot do it at all (above). None of these has been built, so ctr_range_lo and ctr_range_hi stay on the pending list.

Against the ring before the DAC, the power at tt is 4.42 mW against 4.06 mW and the 4.0 mW budget. The diodes carry twice the former current, for the noise, the DAC's legs copy the master current once more, and the VBQ branch and the two 8 kohm resistors add their own currents. Four times the current in the bias chain adds about 1.4 mW at tt in the bias block alone (see the bias current above), and the ring bench has not been run with it.

The plots doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png were generated by doc/plots/tuning.py from the ring bench folders of the sign-off run named in the README.

At ss the bench simulates about 1800 ns of ring in all, about 1060 ns of it for the band table, 340 ns for the two CTR ends, 270 ns for the drift runs and 130 ns for the mid-scale Kvco runs (counted for the attempt-4 run). The band table is most of it, and half of each band run is the start and the two waits. With a 3 ps step limit for runs whose bands are all expected below 450 MHz (tt and ss only), the bench took 3195 s at tt against 3705 s before (that run also had one retry at -40 C), and 3507 s at ss against 3789 s, although two runs at -40 C needed their retry there. The three corners still take 191 CPU-minutes against the budget of 140.

## Drift after the band search

The band is chosen once, at start-up, with CTR at mid-scale, and is not searched again while the loop runs. Its fine range must cover the residual error of the search (up to half a band step plus one count), and CTR must take up the drift of the ring with temperature and supply after the search. The ring bench checks this at the corner's process and passives. At each extreme (-40 C at 0.735 V, and 125 C at 0.665 V) it runs the three picked bands at VMID, predicts from their drift the band nearest each target there, runs that band and its two neighbours, and keeps the nearest, as the search would. It then runs the kept bands at the other extreme with CTR at 0 and at 255. drift_2g7_pct, drift_3g6_pct and drift_4g5_pct are the margin by which the target lies inside that range, min(f(CTR 255) - target, target - f(CTR 0)) in percent of target, the worse of the two directions.

## Failures and fixes

**Tuning too weak (first stage).** The first stage with a 40 kohm NMOS converter tuned code 0 by only 1.7 % over the whole VCTRL range (Kvco/f of 0.06 /V), because a lightly starved stage follows its current only partly. The converter was rebuilt as the complementary pair and its degeneration lowered until Kvco/f came to about 0.31 /V at tt.

**Kvco/f collapsing at ss (first ring).** The V-to-I alone gave 1.0 to 1.3 /V of relative current change at every corner, but the ring turned only a quarter of that into frequency at tt and less at ss, so Kvco/f was 0.27 /V at ss and 0.50 /V at ff. The 288-fin switches carried most of the stage's resistance on the slow ring edge. Widening them to 1728 fins made the ring follow its current (0.8 at ss, 0.97 at ff), after which the V-to-I gain was cut to about 0.6 /V by 1:1 mirrors and 26 kohm degeneration.

**Band switches too small.** With 2 fins per unit capacitor, code 31 ran at 310 to 416 MHz instead of about 200 MHz and drew 6.3 mW at tt. The switches now have 16 fins per unit.

**Edge mismatch.** The first sizing (starve devices 256 fins, switches 96 fins, tap input 8 fins) gave 1.63 ps (fall) and 1.10 ps (rise) per stage edge at ss. Three times larger stage devices and a 200-fin tap input gave 1.11 and 0.82 ps. The 1728-fin switches now give 0.79 and 0.40 ps.

**Slow bias settling.** With 40 uA in the bias diodes, code 0 was still drifting 3 ns after a VCTRL step. The VBN diode now carries about 90 uA at tt and settles with a time constant near 1 ns. The first version of the new bench waited only 1.5 ns after each step and read Kvco/f up to 20 % high at ss (0.62 /V against 0.50 /V after 4 ns), so the levels now wait longer.

**Operating point at -40 C.** With the wider switches the operating point of the ring deck failed in design runs at ff and at ss, -40 C ("timestep too small" at the bench's IREF mirror, every node NaN), with two ring nodes held apart by .ic and sometimes without it. The ring deck now has no .ic (the ring starts on its own within about 2 ns), guesses the bias lines and ring nodes with .nodeset, and a retry uses a node shunt of 100 Mohm in place of 1 Gohm. No band needed the retry in the three corner runs. The loop decks still hold two ring nodes apart with .ic. With the present ring that operating point converges at tt directly and at ff only through source stepping, after both kinds of gmin stepping fail (one op run of the ring deck with the loop decks' .ic, band 0).

**Transient aborts.** At tt, ngspice stopped with "timestep too small" whenever the step limit was above about 3 ps. VCTRL reaches the ring through 200 ohm and the 1.3 pF filter shunt capacitor, and the band bits through 1 kohm. At ff the step limit was 1.5 ps (the first ring needed 1 ps there). It is now 2 ps at ff except for the fastest bands (see "Runs, steps and CPU"). ngspice still prints the end-of-run marker after an aborted transient, so ring.py also checks that the waveforms reach the stop time.

**Operating point at -40 C with the DAC.** The first bench run of the ring with the DAC stopped at tt, -40 C and 0.735 V: no operating point, with every retry. The fixed part's gate hung on 1.1 Mohm and 6 pF (now 1.65 Mohm and 4 pF), and gmin stepping does not find it from the old guesses. The ring deck now also guesses that gate (net1 of `ring_vi`), but no one set of guesses worked everywhere in design runs of the operating point: one converged at ff and at ss and -40 C but not at tt and -40 C, the other the reverse. The bench keeps the first in the deck and swaps in the second on its last retry. With the VBN legs, the operating point alone (the ring deck with `op` in place of the transient, VCTRL 0.20 V) converged from either set at -40 C at tt, ss and ff, in bands 0, 2 and 12 with CTR at 0, 128 and 255 (design runs). In the three bench runs above no run needed the second set, but three runs at -40 C needed the first retry with the 100 Mohm shunt: the ff run of the CTR 255 end, and the runs of the bands found at the hot extreme taken to the cold extreme, at ss with CTR at 0 and at ff with CTR at 255. So no single set of guesses with the 1 Gohm shunt is known to converge everywhere at -40 C, and the bench keeps both retries. With the present DAC, the ss runs of the bands found at the hot extreme taken to the cold extreme needed the first retry in the development run above, and in the clean-clone sign-off run of aabbdf8 the CTR 0 run of them needed the second bias guess as well, after both earlier tries stopped in the operating point. Its figures came out the same as in the development run, but the ss bench then has no retry left for that run. The present bias has no filtered gate in `ring_vi`, and the first guess now names the filtered gate of the static copy (VF of `ring_ctrdac`), VBS, VFP, VFN, SUM, DUMP and VBQ. With only the former names (and VF in place of net1) the operating point alone failed from the first try at tt and at ss, -40 C, and at ss, -40 C, CTR 0 it failed with the 100 Mohm shunt as well. With the present first guess and the 1 Gohm shunt it converged at -40 C and at 125 C at tt, ss and ff, with CTR at 0, 128 and 255 (band 0, VCTRL 0.20 V, one design run of the ring deck with `op` in place of the transient for each of the 18 points).

**CTR sweep without an operating point.** The DC sweep of the bias over every CTR code lost its operating point at ss near code 222 (at the bench's IREF mirror) and, with 1 Gohm shunts, near code 106. The sweep deck now sinks IRING with a current source and shunts every node with 100 Mohm, and it sweeps all 256 codes at tt and ss (design runs) and in the bench runs below. With the VBN legs the sweep lost its operating point again at tt near code 66 (at IRING), in the tt bench run. It passes from a guess of VBQ as well (one run of the bench's sweep at tt).

**Kvco/f low at ss, worst at CTR 255.** With the first DAC the ring's Kvco/f at ss fell by 9 to 11 % against the ring before the DAC, and at CTR 255 and 0.42 V it was 0.342 /V in the fastest picked band, below 0.35 /V. The cause was the 1:1 PMOS copy (N22, l = 40 nm) that fed the VBN diode from VBP. At 0.665 V and 125 C its VSD (VDD - VBN) is less than the VSG of the VBP diode it copies, and as VBN rises with the current the copy loses current, so the NMOS half of the starving current gained less with VCTRL, more so at CTR 255. The VBN diode now takes its current from a second set of DAC legs on VBM through the VBQ diode and a long-channel copy. Kvco/f at ss and CTR 255 is now 0.373 /V at the lowest (results table).

**Slower bias with the second leg set.** The VBN legs doubled the leg capacitance on VBM, and the first VBQ pair (768 fins each at l = 1 um) added its own pole, so the bias from VCTRL to the starve currents slowed. Ring runs of the CTR ends with the old 4 ns waits then read Kvco/f at 0.28 V lower than at 0.42 V, the reverse of the settled ring. The VBQ pair is now 384 fins at l = 500 nm, which leaves the VBM pole dominant, and the level waits were raised to 4.5 and 7 ns.

**Per-bit filters overshoot at a carry.** The former DAC low-passed each switch gate on its own (`ring_ctrlpf`, 3.3 Mohm and 2 pF). A leg turned on when its gate passed about 0.35 V and turned off only below about 0.2 V, so on a carry the legs that turned on conducted for microseconds before those that turned off had stopped, and the starving current rose well beyond both end values before it settled (Design review of the ecpll plan, M1). The ring bench holds one code a run and sweeps the DAC in DC, so it cannot see this. The bias bench gave ctr_glitch 8.05, 7.61 and 9.01 % and ctr_kick 1359, 1136 and 1729 ps at tt, ss and ff against 0.25 % and 50 ps. The fix is the present DAC: the legs switch at logic speed and one filter acts on the summed static current, ahead of the point where VCTRL's fine part joins, so a change ramps between its two end values whatever the switch thresholds.

**Split masters with an unfiltered fine DAC.** A first form of that fix, not landed, split the master in two: a coarse master (fixed and supply parts) whose DAC copy was filtered and copied into the stage lines, and a fine master (the converters and an offset of 2.5 x IRING that kept it positive) whose DAC fed the lines directly. A change then arrived 11 to 20 % at once (the fine part and the offset, scaled abruptly), and each fine leg whose plain series switch turned on connected its mirror's drain, held near 0 V while off, to VBP, and kicked the line by up to 3.9 % for about a nanosecond. It reached ctr_kick 57.1 ps at tt in a bias bench run of a copy. The present DAC has no offset (the two fine halves cancel near VMID), and its fine legs always conduct, steered between VBM and DUMP.

**Steering pairs on the code's own edges.** With the steering pairs driven straight from the code and an inverter, the bias bench at tt gave ctr_glitch 0.80 % (64 to 63, PMOS starve device): the gate charge of the pairs that turn on and of those that turn off reaches VBM a few tens of picoseconds apart (the decoder and the inverter), and VBP moved by 0.2 mV for 0.2 ns. An RC of 1 Mohm and 4 fF an LSB on each gate brought it to 0.10 %, and 4 Mohm to 0.06 % at tt but 0.09 % at ss, because with slow edges both switches of a pair stay off for longer around the crossing and the leg's drain swings. 250 kohm and 4 fF an LSB (about 1 ns) gave 0.06 % at tt and 0.009 % at ss in single carry runs of the bench's deck, and the inverter then took its input from BS, so the code line drove only the RC. The present leg has no inverter (see "Simulation cost of the steered DAC").

**Steering pairs open at the crossing.** In the former leg, each fine leg had its own steering pair. A pair's switches have their sources at about VBM (0.38 V), so with gates that cross near VDD/2 both switches were nearly off at the crossing. BBS followed BS through the inverter and lagged it, so an NMOS pair turning on was made before it was broken but one turning off was broken before it was made, and a PMOS pair the other way round. In every carry some pairs therefore opened for a few hundred picoseconds, their mirror drains swung, and their part of the fine current left VBM. At VMID the two halves nearly cancel and the bump stays under 0.04 %, but at the window edges one half is much the larger, and at ss the 64-LSB carries bump the starve current by up to 0.52 % for about 3 ns (carries design run, 63 to 64 at 0.28 V). A fix considered was to drive each pair make-before-break in both directions. The present leg instead joins the two fine legs into one tail on one pair of switches, so that what leaves VBM at the crossing is only the net fine current. In the carries design run at ss it gave 0.36 % at 0.28 V and 0.47 % at 0.42 V for the worst first change, against 0.45 and 0.37 % before, so the bump at the window edges remains (see "Simulation cost of the steered DAC").

**Design carry runs stop on IRING.** The carries design run stops with "timestep too small" on the IRING node (a current source and 5 fF in design/ring_bias.sp) a nanosecond into one of its changes, with trap and with gear, in most runs. The figures above come from the changes that finished. On the present leg the runs at ss and 0.28 and 0.42 V finished every change. A run that starts at each code settled and makes one change would avoid the second change, and a deck that takes IRING from the bias block, as the bias bench does, may avoid the stop; neither has been tried.

**CTR sweep slow.** The DC sweep of the DAC (benches/ring/ring_ctr.sp) needed gmin stepping at every code with the former leg, about 35 codes in four minutes at each corner, so the sweep alone took about half an hour of CPU a corner (about 25 minutes in the ring bench run at ss). Newton from the previous code's solution failed where the legs' inverters flipped. The present leg has no inverter, and the sweep at tt takes about 1 CPU-s a code (see "Simulation cost of the steered DAC").

**Summing diode and static copy.** The first summing diode and copy were l = 1 um, like the master. At 160 uA the diode needed a VSG of 0.61 V at tt and left the static legs in triode (SUM at 0.09 V). At l = 500 nm and l = 150 nm the gate leakage of the large copy across the filter resistor (660 kohm, then 440 kohm) dropped 6 mV and then 1.3 mV at ss, a change of up to 0.6 % of the starve current when PRESET falls. The copy is now l = 80 nm with R1 = 330 kohm and C1 = 20 pF, which leaves 0.15 % at ss. The copy ratio also fell by 4 % from CTR 0 to CTR 255, because N4's VSD falls as VBM rises with the current while the diode's VSD rises with its VSG. R2 (750 ohm) in the diode's drain now holds the diode's VSD near N4's, and the ratio moves by under 1 % over the code at tt. At ss the static path still gives up a few percent at CTR 255 (the range in the dc runs is -17.96 / +15.60 % against -18.84 / +17.24 % with the per-bit filters).

**Bypass too slow at ss.** With 8 fins in each half of the bypass gate, the 20 pF filter capacitor left the current 0.65 % short 0.3 us after power-up at ss (preset design run). 32 fins each bring it within 0.005 %.

**Bias bench carry runs stop with trap.** With the present DAC, carry runs of the bias bench at tt stopped with "timestep too small" at the bench's IREF diode (a node with no capacitor of its own, in benches/lib/stimulus.sp) a few hundred picoseconds into a CTR edge, each time in another carry as the cells changed. The same deck finishes with gear. The bench now runs a stopped carry run once more with gear, as it does for the release run, and says so on its log. Adding a 0.15 fF wire load to that diode node made the run stop at its first time point instead, so the node was left as it is.

**Table run stopped at ff with sixteen bands.** With table runs of up to sixteen bands, the run of bands 18 to 6 at ff stopped with "timestep too small" on the bench's IREF diode (node bref) at 67 ns, at 2 ps. The bench reruns a stopped run whole at the fallback step and 1.6 times longer, about 600 CPU-s for that run. The table runs now hold up to eleven bands, and the ff run after the cut had no stop (see "Cutting the bench").

**Wider Kvco secants read low.** Secants of 140 mV about 0.28 and 0.42 V (levels 0.21, 0.35 and 0.49 V) read Kvco/f up to 1.4 % below the 80 mV secants at the CTR ends at tt, because ln f has a third-order term there. The 80 mV secants were kept.

## Attempts at the ring's rows

The rows cover_2g7, band_overlap and reach_2g7, reach_3g6 and reach_4g5 missed on the first ring.

| Attempt | What was tried | Result (ring bench) |
|---|---|---|
| 1 | first ring: 288-fin switches, 14 kohm complementary V-to-I with 2:1 mirrors, 8 x IRING fixed, bank of 590 fF and 68 fF units | overlap -13.5 % and reach -1.86 / -2.04 / -2.38 % at ss, cover_2g7 -3.72 % at ff |
| 2 | the reworked ring: 1728-fin switches, V-to-I with a supply part, 1:1 mirrors and 26 kohm, same bank | every row met at tt, ss and ff |
| 3 | attempt 2 with the first CTR DAC, the filtered fixed part and the diodes at 1:24 | cover, overlap, reach and drift met at tt, ss and ff; Kvco/f 0.342 /V and a spread of 1.52 to 1 at ss with CTR 255 |
| 4 | the present ring at the former bias current: the DAC with its unscaled part (attempt 5 below) | cover, overlap, reach, drift, CTR step and Kvco/f (floor and spread) met at tt, ss and ff; the CTR range misses +-25 % (results table) |

Kvco/f at the CTR ends (at least 0.35 /V) and its spread (kvco_f_ratio, at most 1.4) missed at ss with the first DAC. The results below are from the ring bench at ss and from ring runs of the CTR ends.

| Attempt | What was tried | Result |
|---|---|---|
| 1 | first DAC, VBN diode fed by a 34-fin copy of VBP at l = 40 nm | ring bench at ss: 0.342 /V, ratio 1.518 |
| 2 | VBN legs of their own into a VBQ diode, VBQ pair 256 fins at l = 1 um | not taken, because the copy had too little VSD for its VSG and left saturation |
| 3 | as 2, VBQ pair 768 fins at l = 1 um | ring runs of the CTR ends with the 4 ns waits read Kvco/f at 0.28 V below that at 0.42 V at CTR 0 at every corner (0.389 against 0.473 /V in band 1 at ss), the reverse of the settled ring, because the bias had slowed |
| 4 | as 2, VBQ pair 384 fins at l = 500 nm, waits of 4.5 and 7 ns | ring bench at ss: 0.373 /V, ratio 1.456 (results table) |
| 5 | as 4, with an unscaled part: 8 kohm from VBP and from VBQ to VSS, fixed legs 320 LSB (from 392), master 272 fins (from 260), converters at 19 kohm (from 26) | ring bench at ss: 0.411 /V, ratio 1.225 (results table) |

The sizes are those of the former current. Four times the current divided each resistor by four and multiplied each device by four, so attempt 5's 8 kohm and 19 kohm are now 2 kohm and 4.75 kohm.

What was left of the spread after attempt 4 is the ring's own response to its current rather than the bias. At 0.665 V and 125 C the starve devices carry their largest current with little VDS to spare, and the switches take a larger share of the stage's resistance, so at ss the ring follows its current less closely at CTR 255. Holding the spread needs the fine part to grow a little faster than the rest with CTR. Attempt 5 does it with a part of the current that CTR does not scale, a resistor from each of the VBP and VBQ diodes to VSS. The fine part's share of the total then rises from CTR 0 to CTR 255, by about as much as the ring's response falls at ss. The ring bench then gave a spread of 1.18 to 1.23 at every corner, and its largest CTR step fell to 0.21 % at ff, because the unscaled part acts on the step as a larger fixed leg would. The range fell to about -20 % and +19 % of f at tt.

The figures of the DC design runs that chose attempt 5's sizes, of the DC runs of attempts 1 to 4, and of the single-band design runs that tuned the V-to-I on the way to the reworked ring, were removed from these notes because their scripts were not kept.

**Bias transients stopped at the CTR decoder.** The first transients of the bias alone stopped with "timestep too small" at 30 % of a CTR6 or CTR7 edge, at ff and then at tt, with every solver option tried. The decoder alone did the same. Its two stack nodes had no wire load, against the rule for every local net, and with those added the decoder alone ran at ff. The whole bias still stopped at tt while the run took 5 ns steps across a single-segment edge of 1 ns. The design deck now writes each edge in ten segments and a few points after it, which are breakpoints, and runs at every corner.

**Node shunts in DC runs of the bias.** The ring bench's DC sweep of the DAC (benches/ring/ring_ctr.sp) puts 100 Mohm from every node to ground, which it needs to keep its operating point. Across the former 3.3 Mohm line filters and R4 those shunts dropped a voltage on each switch gate and on N2's gate that was far larger than the gates' own leakage, so a DC run with them hid that leakage. Across the present filter resistor (330 kohm) the shunt on N4's gate drops about 1 mV, common to every code. The design runs of the bias alone (design/ring_bias.sp) have no shunts.

## Runs, steps and CPU

The ring bench has 110 CPU-minutes for its three corners. It cuts cost by stepping several bands inside one transient, so that a run pays the ring's start and its VCTRL waits once, and by taking the largest step each corner allows. The runs at each corner are:

| Runs | What each run holds | Runs a corner |
|---|---|---|
| Band table | up to eleven bands at 0.20 V, then 0.50 V, the band stepping at each level and kept across the VCTRL step; at ff the six fastest bands run apart at 1.5 ps | 3 (4 at ff) |
| Near the targets | at 0.35 V, for each target the band whose estimated VMID frequency (the geometric mean of its two limits) is nearest and its two neighbours, and the band that covers 500 MHz best | 1 |
| Mid-scale | the three picked bands at VSS, 0.24, 0.32 and 0.35 V, at 0.35 V with VDD less 20 mV, then at 0.38, 0.46 V and VDD; a neighbour of a pick not yet at VMID runs at 0.35 V here | 1 |
| CTR ends | the three picked bands at VSS, 0.24, 0.32, 0.38 and 0.46 V and VDD, at CTR 0 and at CTR 255 | 2 |
| DAC sweep | the bias alone over every CTR code, in DC (benches/ring/ring_ctr.sp) | 1 |
| Extremes | at each extreme apart from the corner the bands nearest the targets by the estimate, then the bands either side of each target not yet run there; the found bands at the other extreme at both CTR ends | 8 at tt, 5 at ss and ff |

The band table held VMID in every band until the change below. The plan's bench runs every band at both limits and VMID only near the targets (ecpll architecture, Benches and run time), and so does this one now. VMID of a band far from the targets served only the step in the overlap figure, which is now the mean of the steps at the two limits; the picks, the reach, the lock point, the CTR range and the 500 MHz power take VMID from the run near the targets, and the drift search takes the estimate where a band has not run at VMID. In the clean-clone sign-off run of e7be30b the estimate lay within 0.37, 0.47 and 0.27 % of the measured VMID over the 32 bands at tt, ss and ff, against steps of 2.2 to 5.6 % between adjacent bands, and the overlap over the mean of the limit steps came to 167.8, 129.5 and 190.9 % against 170.9, 132.3 and 194.7 % over the VMID step (the run's ring_bands.csv through the functions of benches/lib/bands.py). The table's one VCTRL step is now 300 mV and waits 5.5 ns, which leaves about the millivolts that 4.5 ns left of a 150 mV step. The DAC sweep runs beside the table.

The bench at tt with the table at the limits (`ECPLL_CORNER=tt ECPLL_JOBS=3 build/venv/bin/python benches/ring/ring.py`, schematic transistors, the present DAC, on the shared machine with a load near 9) took 2337 CPU-s. It simulated 1147 ns in all against 1278 ns in the clean-clone sign-off run of e7be30b: the table 419 ns against 619, the run near the targets 54 ns and a second of 10 ns for band 13, the neighbour of the 400 MHz pick (band 12, whose estimate had put band 11 nearest). Against the run of the bench before the change on the same DAC (section "The present leg" below) every figure but two came out the same to the printed digits: the overlap 171.2 against 171.0 %, over the other step, and the reach at 3.6 GHz 4.35 against 4.38 %, from VMID of the neighbours measured in another run. That run took 3318 CPU-s on a machine whose load was not recorded, so the two CPU figures do not compare; the simulated time fell by 10 %.

A level waits 4.5 ns after a VCTRL step in the band table and 7 ns in the Kvco runs, as before. A band switch at a held VCTRL leaves the bias where it was. In a design run at tt (VCTRL 0.32 V, bands 11, 12, 6 and 12 with long holds, `ring.run_levels`, schematic transistors) a period that began 1.5 ns after a band switch was within 0.012 % of the settled frequency, and one that began 2.5 ns after within 0.005 %. The band table therefore waits 1.5 ns after a band switch, the Kvco runs 2.5 ns (an error of 0.012 % of f would be 0.3 % of Kvco/f) and the extreme runs 2.5 ns as before. The same run showed that the first level of a run still carries a little of the ring's start, +0.04 % of f after 5.5 ns in band 11, fading over about 20 ns, and a run of band 6 alone read VMID 0.12 % above the band table's figure after its 6.5 ns start. VMID therefore comes in the middle of the mid-scale and CTR-end runs, after the two lower Kvco levels.

The supply pushing is measured in the mid-scale run, 5 ns after a 20 mV sag of VDD (200 ps ramp), in each picked band at VMID, and printed as pushing_2g7_pct_per_10mv, pushing_3g6_pct_per_10mv and pushing_4g5_pct_per_10mv, in percent of f for 10 mV more VDD. It is the fast response of design review M4, with the ring and its bias on the sagging supply and the bench's IREF held. The tt bench run below gave 0.585, 0.568 and 0.535 %/10 mV at 2.7, 3.6 and 4.5 GHz.

The hold of each level is 1.25 expected periods with a margin of 1.15 on the expected frequency in the runs at the corner (1.3 at the extremes, where the table of expected frequencies is further off), and the expected frequency now follows VCTRL by 0.45 /V.

Step limits: 3 ps at tt and ss for every band, 2 ps at ff and at the cold extreme for runs whose bands are all expected below 600 MHz, and 1.5 ps otherwise. A run that stops is retried with longer levels and a 100 Mohm node shunt at 1.5 ps, and then with the second bias guess. The design runs behind these limits are in the simulator notes. Every deck saves only the vectors it writes.

The bench at tt after these changes (`ECPLL_CORNER=tt ECPLL_JOBS=2 build/venv/bin/python benches/ring/ring.py`, schematic transistors, one run on the shared machine with a load average near 7, no retry) gave, against the sign-off run of aabbdf8 (README):

| Figure | This run | Sign-off run of aabbdf8 |
|---|---|---|
| cover_2g7 / 3g6 / 4g5 | 6.94 / 7.14 / 7.13 % | 6.92 / 7.11 / 7.10 % |
| overlap_pct | 173.6 % | 166.5 % |
| reach_2g7 / 3g6 / 4g5 | 4.20 / 4.28 / 4.10 % | 4.21 / 4.26 / 4.07 % |
| Bands nearest 300 / 400 / 500 MHz | 19 / 11 / 6 | 19 / 11 / 6 |
| f_500_mhz, fmin_mhz, fmax_mhz | 504.47, 202.46, 745.21 MHz | 504.1, 202.5, 744.6 MHz |
| kvco_mhz_per_v (500 MHz lock point) | 266.6 MHz/V | 264.7 MHz/V |
| Kvco/f at mid-scale, 0.28 / 0.42 V | 0.558 to 0.563 / 0.511 to 0.516 | 0.557 to 0.561 / 0.514 to 0.517 |
| kvco_f_min, kvco_f_ratio | 0.4875, 1.181 | 0.487, 1.184 |
| ctr_range_lo / hi | −19.93 / +18.68 % | −19.9 / +18.8 % |
| ctr_step_pct / ctr_step_min_pct, ctr_response | 0.204 / 0.118, 0.964 | 0.204 / 0.118, 0.963 |
| drift_2g7 / 3g6 / 4g5 | 13.72 / 12.48 / 11.33 % | 13.72 / 12.48 / 11.33 % |
| power_500_mw | 4.43 mW | 4.42 mW |
| pushing 2g7 / 3g6 / 4g5 | 0.585 / 0.568 / 0.535 %/10 mV | not measured |
| cpu_s | 3395 s | 3481 s |

Every frequency agrees within 0.1 %. The levels at 0.35 and 0.50 V read up to 0.08 % higher than before, because in a grouped run only the first band after a VCTRL step waits 4.5 ns, and the others are measured later, nearer the settled value (the 4.5 ns wait was chosen to leave up to 0.2 % of f). The figures built on differences move more: the overlap, a share of the band step, by 7 points, and the Kvco of the lock-point parabola by 0.7 %.

The CPU time cannot be compared directly with the sign-off run. On the same machine and day the settling run of the loop bench, whose deck changed only by its save line, took 3382 s against 1625 s in that sign-off run, and two runs of the same 150 ns and 100 ns settling decks with and without the save line differed by 27 % one way and 10 % the other with identical waveforms, so the load moved CPU seconds by far more than the cuts. From the simulated time, the bench now simulates about 1250 ns of ring at tt against about 1690 ns before (table 619 against 954 ns, mid-scale 141 against 137 ns, CTR ends 239 against 344 ns, extremes unchanged), at 3 ps throughout at tt and ss and at 2 ps for most runs at ff and at the cold extreme. We expect about 0.6 of the former CPU time, about 35 CPU-minutes at tt, 37 at ss and 50 at ff on the sign-off run's footing, 120 to 125 in all against the share of 110. That estimate has not been checked by a sign-off run, and ss and ff have not been run with these changes.

### CPU by run

The bench logs the CPU time, simulated length, step and point count of every run. One run at tt on the present ring (`ECPLL_CORNER=tt ECPLL_JOBS=2 build/venv/bin/python benches/ring/ring.py`, schematic transistors, on the shared machine with a load of 4 to 8, with the CTR sweep as it was before the change below) took 4370 CPU-s:

| Runs | Simulated time | Step | CPU-s | Share |
|---|---|---|---|---|
| Band table, four runs of eight bands | 619 ns | 3 ps | 1829 | 42 % |
| Mid-scale and the two CTR ends, three runs | 380 ns | 3 ps | 1191 | 27 % |
| Extremes: picks, searches and the four end runs | 279 ns | 2 ps cold, 3 ps hot | 1118 | 26 % |
| CTR sweep (DC, 256 codes) | | | 226 | 5 % |

Every transient took its largest step throughout, one point every 3 ps (or 2 ps), at 8.8 to 10.7 ms of CPU a point, so the CPU follows the simulated time, and the step cannot grow (simulator notes). The clean-clone sign-off run of 8608d07 took 4550 CPU-s at tt, only 4 % more on a machine loaded to 12 to 16. The run of 3395 s at tt above was made on the ring before its bias chain went to four times its current and before the PRESET bypass, so the rise since then is the ring's own cost and not the load. The extremes found the bands 20, 12 and 7 at -40 C (one above the picks 19, 11 and 6) and the picks themselves at 125 C, and every figure equals that of the sign-off run of 8608d07 to the printed digits.

The CTR sweep spent most of its time in points that took 1000 Newton iterations before going to gmin stepping, which about half of the codes do. With ngspice's limit of 50 iterations a point (a sweep that stops is run again with 1000) `ring.dac_sweep` run alone at tt took 94 CPU-s against the 226 of the run above, and every code's current came within 0.007 % of that run's: ctr_step_pct went from 0.1996 to 0.1994 % and ctr_step_min_pct from 0.1227 to 0.1230 %. At ss and ff the sweep with the limit of 50 ran through on its first try in 67 and 104 CPU-s.

This cut leaves the ring at about 4240 CPU-s at tt, against an average of 2200 s a corner for its share of 110 CPU-minutes. The share needs about half of the simulated time, and what is left to cut without giving up a measurement is small: eight bands more to a run of the band table saves a start and two VCTRL waits (about 30 ns, 2 %), and the Kvco runs' 2.5 ns band-switch wait at 1.5 ns would save about 35 ns (3 %) at 0.3 % of Kvco/f (see the waits above). Neither was made.
## Cutting the bench

The ring bench took 3824, 3987 and 5103 CPU-s at tt, ss and ff in the clean-clone sign-off run of 00348f3, 215 CPU-minutes against its share of 110 (design review P1). Its runs are bound by their edges, so the cut is in simulated time. The time step rules above did not change, and no circuit changed.

What was cut:

- Each level now holds 1.12 expected periods. One whole period of some tap fits in 1 + 1/9 periods, and the expectation carries its own margin (1.07 on the band formula in the table, 1.04 on the table's frequencies at the corner, 1.3 at an extreme before its drift is known, 1.08 after). Before, a level held 1.25 periods with a margin of 1.15 (1.3 at the extremes) on a formula that lay 5.5 to 9.1 % below the ring at tt, so a level held about 1.55 periods.
- The band formula was refitted to the tt table of the run below (within -4.2 to +0.9 % of each band's geometric mean), and at ss and ff its shape was put through the slowest and fastest bands of the last sign-off run. At ff it then lay within -4.2 to +0.6 % of the table of the ff run below. Every run after the table expects the table's own frequencies, the CTR ends scaled by the DAC's current and the runs at an extreme by the drift of the picks there.
- The waits come from the settling runs below: 5.5 ns after a VCTRL step in the Kvco runs (7 ns before), 2 ns after a band switch there (2.5 ns), and 4 ns for the start of the CTR and drift runs (6.5 and 5.5 ns).
- The table runs hold up to eleven bands (eight before). Sixteen were tried, and a run of bands 18 to 6 at ff then stopped at 67 ns on the IREF diode at 2 ps, and its rerun at the fallback step would have cost about 600 CPU-s.
- At an extreme that is the corner itself (hot at ss, cold at ff) the run near the targets stands for the picks and the search there.
- The search at an extreme runs only the bands either side of each target that have not run there, as the last two counts of the band search compare them, in place of the estimated nearest band and both its neighbours. It runs again, for at most two more rounds, until every target lies between two adjacent measured bands or beyond an end band.
- A neighbour of a pick that the run near the targets left out runs at VMID in the mid-scale run, not in a run of its own.
- The CTR-end runs no longer hold VMID. Their VMID comes from the cubic of ln f through the four Kvco levels, and the bench prints the check of that cubic against the measured VMID at mid-scale (vmid_fit_err_pct).

Added: VSS and VDD in each of the three CTR runs, for the frequency bound (below). VSS comes first, so it takes the ring's start.

The settling runs are `build/venv/bin/python design/ring_settle.py tt --ctr 128 --levels 0:12,0.21:12,0.21:6,0.35:6,0.49:6,vdd:6,vdd:12 --hold 25e-9`, the same at ss with CTR 0 and bands 6 and 2, and at ff with CTR 0 and bands 20 and 13 (schematic transistors, the bench's deck with 25 ns levels). They print the error of the first whole period that starts a given time after each step, against the mean of the level's last third:

| Step | tt, CTR 128 | ss, CTR 0 | ff, CTR 0 |
|---|---|---|---|
| Start at VSS, after 4 / 5 / 6 ns | +0.043 / +0.033 / +0.029 % | +0.150 / +0.119 / +0.085 % | +0.009 / +0.007 / +0.006 % |
| VSS to 0.21 V, after 4 / 5 / 6 ns | -0.028 / -0.002 / +0.002 % | -0.071 / -0.012 / +0.002 % | -0.025 / -0.004 / -0.001 % |
| 0.21 to 0.35 V, after 4 / 5 / 6 ns | -0.022 / -0.005 / -0.001 % | -0.043 / -0.014 / -0.003 % | -0.015 / -0.003 / 0.000 % |
| 0.49 V to VDD, after 4 / 5 / 6 ns | -0.030 / -0.016 / -0.010 % | -0.029 / -0.009 / -0.002 % | -0.024 / -0.014 / -0.011 % |
| Band switch at 0.21 V, after 2 / 3 / 4 ns | +0.013 / +0.012 / +0.008 % | +0.020 / +0.015 / +0.014 % | +0.012 / +0.008 / +0.008 % |

Adjacent band switches at 0.20 and 0.50 V (`design/ring_settle.py tt --ctr 128 --levels 0.2:20,0.2:21,0.2:22,0.2:23,0.5:23,0.5:22,0.5:21 --hold 14e-9`, and at ss) left up to -0.13 % after 1 ns, -0.03 % after 1.5 ns and 0.003 % after 2 ns where two bits flip, and almost nothing where one flips, so the table's 1.5 ns was kept.

A first cut took Kvco/f from secants of 140 mV about 0.28 and 0.42 V (levels 0.21, 0.35 and 0.49 V), one VCTRL level fewer in each CTR run. It read up to 1.4 % lower than the 80 mV secants at the CTR ends (kvco_f_3g6_hi_ctr0 0.4918 against 0.4983 /V at tt), because ln f has a third-order term there: the cubic through the four Kvco levels of the run before the cut put 0.21 and 0.49 V within 0.1 % of the frequencies that run measured. That is a change of the figure, not of the ring, so the four levels stayed.

### Side by side

Each corner was run before the cut (the bench of 44efd8a, exported to build/) and after it, one after the other on this machine with three workers and no other run of ours beside it, while other work shared the machine (load 7 to 10): `ECPLL_CORNER=C ECPLL_JOBS=3 build/venv/bin/python benches/ring/ring.py`, schematic transistors.

| Runs (simulated ns / CPU-s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Band table | 418.6 / 540 | 345.6 / 406 | 483.2 / 535 | 414.1 / 477 | 367.0 / 654 | 298.3 / 521 |
| Near the targets and their neighbours | 63.5 / 83 | 44.8 / 54 | 52.5 / 62 | 45.1 / 50 | 58.5 / 109 | 39.4 / 66 |
| CTR runs (after the cut with VSS and VDD) | 385.0 / 466 | 381.4 / 475 | 375.6 / 434 | 375.3 / 433 | 394.9 / 711 | 381.9 / 649 |
| Picks and searches at the extremes | 182.6 / 268 | 69.9 / 101 | 179.5 / 248 | 40.8 / 70 | 178.6 / 318 | 34.8 / 59 |
| Found bands at the other extreme, both CTR ends | 97.4 / 143 | 67.6 / 113 | 103.9 / 193 | 73.7 / 140 | 99.8 / 172 | 67.0 / 124 |
| DAC sweep | 44 | 46 | 46 | 44 | 51 | 50 |
| All, and cpu_s | 1147.1 / 1546 | 909.3 / 1197 | 1194.7 / 1553 | 949.0 / 1244 | 1098.8 / 2018 | 821.4 / 1471 |
| Wall time | 12.1 min | 9.2 min | 12.4 min | 10.4 min | 17.9 min | 14.3 min |

cpu_s holds ngspice and Python, and a run that stopped and was run again counts only in cpu_s: at ss, before and after the cut alike, the CTR 0 run of the bands found at the hot extreme, taken to the cold extreme, stopped in its first try and finished at the fallback step, as in earlier runs (see the operating point at -40 C under "Failures and fixes"). An earlier tt run after the cut, with table runs of sixteen bands, simulated 901.3 ns in 1101 CPU-s and gave the same figures within 0.07 points of overlap and 0.0008 /V of Kvco/f, so the CPU-s of one length of run moved by about 9 % with the machine's load. The three corners took 85.3 CPU-minutes before the cut and 65.2 after it, on this machine with nothing of ours beside them.

Every row's figure agrees with the run before the cut within what the runs repeat to, but for the shifts of Kvco/f below. The frequencies of the same band and level agree within 0.1 MHz as printed (0.03 %), and the figures built on them agree as follows (after minus before):

| Figure | tt | ss | ff |
|---|---|---|---|
| cover, reach | within 0.01 points | within 0.008 points | within 0.003 points |
| overlap_pct | +0.33 points (171.2 %) | +0.01 points (138.9 %) | -0.07 points (189.0 %) |
| Kvco/f, 18 figures | -0.0023 to +0.0061 /V | -0.0011 to +0.0090 /V | -0.0002 to +0.0032 /V |
| kvco_f_ratio | 1.1627 to 1.1735 | 1.2788 to 1.2949 | 1.1669 to 1.1732 |
| kvco_f_min | 0.4931 to 0.4935 /V | 0.4063 to 0.4072 /V | 0.4970 to 0.4968 /V |
| ctr_range_lo / hi | -0.010 / -0.008 points | -0.010 / -0.008 points | -0.003 / -0.004 points |
| ctr_step, ctr_step_min, ctr_response | the same to 0.0001 | the same to 0.0001 | the same to 0.0001 |
| drift_2g7 / 3g6 / 4g5 | +0.02 / +0.04 / +0.03 points | +0.05 / +0.05 / +0.04 points | 0.00 / +0.01 / +0.03 points |
| pushing, %/10 mV | +0.003 / -0.027 / -0.020 | +0.002 / -0.030 / -0.020 | -0.004 / -0.002 / -0.010 |
| power_500_mw, f_500_mhz, fmin, fmax | within 0.01 mW and 0.03 MHz | within 0.001 mW and 0.024 MHz | within 0.002 mW and 0.013 MHz |
| vmid_fit_err_pct (new) | 0.0096 % | 0.0125 % | 0.0050 % |

Kvco/f over an 80 mV secant turns an error of 0.03 % in each frequency into about 1.3 % of the figure, and the pushing, a 0.2 to 0.5 % move over a 20 mV sag, into 0.015 %/10 mV, so most of the differences above are the runs' own spread: the levels are now measured over shorter holds, after shorter waits and in another order. One shift is systematic. Kvco/f at 0.28 V rose at every CTR code, by 1.0 to 1.8 % at ss, 0.8 to 1.1 % in the 3.6 and 4.5 GHz bands at tt and 0.6 % in the 4.5 GHz band at ff, while Kvco/f at 0.42 V at the CTR ends moved by under 0.3 %. Before the cut 0.24 V was the first level of each CTR run, and the ring still runs fast after its start (+0.12 % at 5 ns and +0.04 % at 10 ns at ss in the settling runs, a tenth of that at ff), which read f(0.24 V) high and Kvco/f at 0.28 V low. VSS now takes the start. Kvco/f at 0.42 V at mid-scale rose as well, by 1.0 to 1.6 % in the 3.6 and 4.5 GHz bands at tt and ss. Its 0.38 V level is the first after the 20 mV sag returns, and it now waits 5.5 ns in place of 7 ns, so part of that rise may be the residue of the supply step, reading f(0.38 V) low; this was not checked, and a longer wait after the sag, or the sag at the end of the run, is the change to try. kvco_f_ratio rose from 1.279 to 1.295 at ss, against a limit of 1.4, and by under 0.011 at tt and ff. At tt the band found at the hot extreme for 3.6 GHz changed from 11 to 12: bands 11 and 12 lie 8.0 MHz either side of 400 MHz there, a tie within 0.05 %, so the search can end on either; the drift figures take the worse direction, which did not change.

What was not cut: the bench still simulates about 0.79 of its former time at tt and ss and 0.75 at ff, against the half that 110 CPU-minutes would need in a sign-off run like that of 00348f3. Scaled by that run's CPU over this machine's runs before the cut (2.47 at tt, 2.57 at ss, 2.53 at ff), the bench would take about 2960, 3190 and 3720 CPU-s, about 165 CPU-minutes. What is left to cut changes a figure's meaning: the 140 mV secants (about 65 ns at tt), the bound at mid-scale only (about 60 ns), or only the CTR end that bounds each drift (about 35 ns). The rest is the periods themselves: the band table's 64 levels hold about 1.2 ring periods each.

## Frequency bound

The bound of what a disturbance can do to the cores' clock before LOL (design review P4, Q5) is the target times f(VDD)/f(0.28 V) on the fast side and times f(VSS)/f(0.42 V) on the slow side, because centring leaves VCTRL at whichever window edge it re-entered. The bench measures f(VSS) and f(VDD) in each picked band in the three CTR runs, takes f(0.28 V) and f(0.42 V) from the cubic of ln f through the four Kvco levels, and prints bound_fast_NAME_ctrC_ghz and bound_slow_NAME_ctrC_ghz in GHz of CLKOUT (nine times the ring), as figures without a row. From the runs after the cut above (schematic transistors; at tt the earlier run, which the last one matched within 0.0002 GHz), fast / slow in GHz:

| CLKOUT | CTR | tt | ss | ff |
|---|---|---|---|---|
| 2.7 GHz | 0 / 128 / 255 | 3.137 / 3.158 / 3.154 and 2.296 / 2.274 / 2.269 | 3.110 / 3.107 / 3.065 and 2.322 / 2.313 / 2.331 | 3.155 / 3.180 / 3.187 and 2.290 / 2.265 / 2.256 |
| 3.6 GHz | 0 / 128 / 255 | 4.184 / 4.212 / 4.209 and 3.061 / 3.030 / 3.023 | 4.142 / 4.137 / 4.082 and 3.097 / 3.085 / 3.110 | 4.209 / 4.245 / 4.255 and 3.051 / 3.017 / 3.004 |
| 4.5 GHz | 0 / 128 / 255 | 5.224 / 5.259 / 5.253 and 3.829 / 3.791 / 3.783 | 5.160 / 5.149 / 5.079 and 3.885 / 3.873 / 3.906 | 5.262 / 5.308 / 5.322 and 3.814 / 3.771 / 3.753 |

So a disturbance can take CLKOUT up to 16 to 18 % above its target at tt and ff (13 to 15 % at ss) before LOL is set, and 15 to 17 % below it (about 14 % at ss). The ring's gain falls towards either rail (0.22 to 0.27 /V from 0.21 V to VSS in the settling runs, against about 0.53 /V between the limits), so the bound from VMID, which design review Q5 found 8 % short, is not used. The ratio depends little on the band, and CTR moves it by under 2 %.

## Simulation cost of the steered DAC

With the steered DAC as first drawn (branch ctrdac, 9ad19ab) the ring deck held 305 transistors against 258 with the per-bit DAC on main (e7be30b), 132 against 85 in `ring_bias`, and the band table of the ring bench took about 40 % more CPU on the same number of time points. Its DC sweep of the DAC needed gmin stepping at every code. We measured where the time goes with ngspice's own statistics, found the cause of each part and redrew the leg.

### How it was measured

Each run is the ring bench's deck for the band run bands07_00 at tt (benches/ring/ring_osc.sp as `ring.run_levels` fills it: bands 7 to 0 at 0.20, 0.35 and 0.50 V, CTR 128, 111.2 ns at a 3 ps limit), with `rusage all` added to the control block before the end marker. Main's cells were netlisted from `git archive main cells blocks benches` into a folder under build/ with the xschem command of the Makefile, and its deck used its own blocks/ring.sp and ring_osc.sp. The short runs are the same deck with band 6 at VMID for 8 ns. The DC runs are benches/ring/ring_ctr.sp over codes 120 to 135 with `rusage all`. The small scripts that filled and ran these decks were kept under build/ and are not part of the tree. CPU seconds on this machine move by a quarter or more with the load, so every comparison below is between runs made at the same time, and the counts of points and iterations are given as well. All runs are schematic transistors at tt.

### Band run

| bands07_00, tt, three runs at once | Per-bit DAC (main) | Steered DAC, former leg | Present leg |
|---|---|---|---|
| Transistors in the deck, in `ring_bias` | 258, 85 | 305, 132 | 265, 92 |
| Circuit equations | 724 | 853 | 743 |
| Time points (rejected) | 37208 (0) | 37208 (0) | 37211 (1) |
| Transient Newton iterations, per point | 126610, 3.40 | 127329, 3.42 | 127084, 3.42 |
| Operating point iterations | 2061 | 7487 | 3076 |
| Transient load time | 247.3 s | 287.3 s | 265.9 s |
| Matrix factor and solve | 11.0 s | 16.5 s | 13.3 s |
| Operating point (analysis time less transient) | 4.2 s | 16.1 s | 6.3 s |
| CPU of the run | 272.9 s | 332.0 s | 296.6 s |
| CPU of an earlier pair run at once | 237.4 s | 327.6 s | |

Four pairs of the short run, main and the former leg at once, gave the same 2675 points and 8729 against 8750 transient iterations, with the former leg's transient load time 1.19, 1.15, 1.18 and 1.17 times main's, and 7141 against 2060 iterations in the operating point.

The steered DAC does not make Newton work harder in the transient. Time points and iterations per point are the same within 0.6 %, and no point was rejected. The extra cost per time point is the evaluation of the transistor models (the load time), which grew by 15 to 19 % in five of the six comparisons made side by side, close to the 18 % more transistors, and by 33 % in the first pair of band runs. The larger matrix adds about 2 % of the run and the slower operating point about 4 %. The 41 % of the bench's band table, like the 38 % of that first pair, carries the machine's load as well: the same pair run again, at the same time as the present leg, differed by 22 % in CPU.

### DC sweep of the DAC

The suspicion that a node without a DC path (DUMP, or the drains of the steering pairs) left Newton badly conditioned was not borne out. The sweep deck shunts every node with 100 Mohm and the ring deck with 1 Gohm, and larger paths from the suspect nodes made no difference. What made the sweep slow was the legs' inverters: Newton from one code's solution fails where an inverter has to flip, and replacing each inverter by an ideal source removed the extra iterations. The diagnostic elements below were put into copies of the netlists only.

| Codes 120 to 135, tt, itl2 = 50 | Newton iterations | CPU |
|---|---|---|
| Former leg | 27806 | 21.5 s |
| Former leg, 1 Mohm from each pair's drain node (net2, net3) to VBM | 27804 | 17.5 s |
| Former leg, 20 kohm an LSB from each pair's drain node to VBM | 24486 | 25.7 s |
| Former leg, 100 kohm from DUMP to VBM | 27806 | 20.5 s |
| Former leg, each inverter replaced by an ideal source of VDD - BS | 9745 | 7.1 s |
| Per-bit DAC (main) | 10108 | 6.2 s |
| Present leg | 8140 | 6.5 s |

With the deck's own itl2 = 1000 the same 16 codes took 116006 iterations and 92.3 s with the former leg and 22540 iterations and 13.5 s with the present one, run at once. The whole sweep (256 codes) on the present leg took 258 CPU-s at tt.

### The present leg

The PMOS and NMOS fine legs of each `ring_ctrleg` now share one tail, and a single pair of switches steers it: an NMOS switch to VBM and a PMOS switch to DUMP, both driven by BS. A leg needs no complement, so its inverter, the second RC and the second steering pair are gone, and a leg has 6 transistors in place of 10. `ring_bias` has 92 transistors (85 with the per-bit DAC). The tail carries only the difference of the two fine currents, so at VMID the moment at the crossing when both switches are nearly off hardly moves it. The static legs, the filter and every size are as before.

The bias bench was run once at each corner on the present leg (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/bias/bias.py` at tt, ECPLL_JOBS=2 at ss and ff, schematic transistors and the loop model). The former leg's figures are those of the bias bench under "Code changes".

| Bias bench | tt | ss | ff | Former leg, tt / ss / ff | Limit |
|---|---|---|---|---|---|
| ctr_glitch_pct, worst change | 0.100 % (128 to 127) | 0.100 % (128 to 127) | 0.095 % (128 to 127) | 0.133 / 0.140 / 0.100 % | at most 0.25 % |
| ctr_kick_ps, worst change | 8.9 ps (15 to 16) | 8.1 ps (16 to 15) | 9.5 ps (15 to 16) | 8.9 / 8.1 / 9.4 ps | at most 50 ps |
| bias_settle_pct | 0.0005 % | 0.0005 % | 0.0009 % | 0.0004 / 0.0012 / 0.0015 % | at most 0.5 % |
| Carry runs that needed gear | none | none | none | 2 / none / 5 | |
| release_step_mv, icp_weight_error_pct | 0.020 mV, 4.53 % | 0.023 mV, 7.51 % | 0.052 mV, 5.17 % | | |
| cpu_s | 169 s | 141 s | 313 s | | |

At ff the release run (which has no DAC change in it) stopped once and finished on its fallback deck. The pump rows are those of the pump and did not move.

| Other checks of the present leg | Figure | Former leg |
|---|---|---|
| Stage currents of the dc design run against the former leg, tt / ss / ff, all nine points, PRESET on and off | within 0.0024 / 0.0050 / 0.0012 % | |
| Relative gain of the stage current over 0.28 to 0.42 V, CTR 0 / 128 / 255, tt | 0.532 / 0.574 / 0.589 /V | 0.532 / 0.574 / 0.589 /V |
| Bias power at VMID, CTR 128, tt / ss / ff | 2.59 / 2.02 / 3.41 mW | the same |
| DAC sweep at tt: largest and smallest step, with ctr_response 0.964 | 0.192 / 0.105 %, monotonic | |
| Stage current at CTR 0 and CTR 255 against CTR 128, VMID, tt (sweep) | -19.73 / +18.93 % | |
| Carries design run at ss, VCTRL 0.28 V, first change (up) of 127, 63, 191, 31 and 15: excursion | 0.026, 0.289, 0.355, 0.042, 0.028 % | 0.049, 0.451, 0.386, 0.025 %, 15 to 16 not reached |
| The same, second change (back down) | 0.038, 0.307, 0.125, 0.023, 0.017 % | not reached, every run stopped on IRING |
| Carries design run at ss, VCTRL 0.42 V, first change | 0.352, 0.469, 0.340, 0.186, 0.084 % | 0.374 % for 63 to 64 (earlier run, above) |
| The same, second change | 0.186, 0.059, 0.122, 0.013, 0.001 % | |

The dc design run is `ECPLL_JOBS=1 build/venv/bin/python design/ring_bias_design.py dc --csv new.csv`, against the former leg's netlists through ECPLL_NETLIST, and compared by the design script's compare mode. The relative gain is the slope of the log of the geometric mean of the two stage currents. The steps come from the sweep's currents through `bands.ctr_steps_pct`, with the ring's response to its current taken from the ring bench run at tt on the former leg, because the stage currents are the same within 0.005 %. The carries runs are `ECPLL_JOBS=2 build/venv/bin/python design/ring_bias_design.py carries --corners ss --vctrl 0.28 --hold 25e-6` and the same at 0.42 V, and for the former leg the first with ECPLL_NETLIST and ECPLL_TAG. The present leg finished every change at both levels. Every run of the former leg stopped on IRING, four of them in their second change and 15 to 16 in its first, so its figures were read from the waveform files with the design script's own excursion function. The DAC sweep was also run through the bench's own function (`ring.dac_sweep` alone, at tt), in 239 CPU-s, with the same steps.

At the window edges the 64-LSB carries still move the current by 0.3 to 0.47 % at ss for a few nanoseconds, above the 0.25 % that the row sets at VMID. The trace of 63 to 64 at 0.42 V shows a dip, -0.18 % at 1 ns, -0.46 % at 3 ns and back by 10 ns, on a step of +0.15 %. We read it as follows. The NMOS switch to VBM has its source near 0.38 V, so it conducts only while BS is well above that, say above 0.55 V (an estimate, not measured). A falling BS passes 0.55 V about 0.24 time constants after the change and a rising BS about 1.5, so for about a nanosecond neither the legs turning off nor the legs turning on feed VBM, and VBM misses their net fine current. At VMID that current is near zero (ctr_glitch 0.100 % at tt). Switches of the slvt flavour for the pair, tried in a copy of the netlists, gave 0.445 % in place of 0.469 % at 0.42 V, too little to take. Both edges would have to cross the switch's threshold at the same moment, for example with a falling edge about six times slower than the rising one, which is not built.

The ring bench at tt on the present leg (`ECPLL_CORNER=tt ECPLL_JOBS=3 build/venv/bin/python benches/ring/ring.py`, one run, schematic transistors, no retry) gave:

| Figure at tt | Present leg |
|---|---|
| cover_2g7 / 3g6 / 4g5 | 6.90 / 6.21 / 6.17 % |
| overlap_pct | 171.0 % |
| reach_2g7 / 3g6 / 4g5 | 4.28 / 4.38 / 4.15 % |
| Bands nearest 300 / 400 / 500 MHz, f_500_mhz | 20 / 12 / 6, 510.1 MHz |
| kvco_f_min, kvco_f_ratio (mid-scale and both CTR ends) | 0.493 /V, 1.163 |
| ctr_range_lo / hi | -19.51 / +18.29 % |
| ctr_step_pct / ctr_step_min_pct, ctr_response | 0.196 / 0.107 %, 0.986 |
| drift_2g7 / 3g6 / 4g5 | 15.00 / 13.80 / 12.65 % |
| pushing 2g7 / 3g6 / 4g5 | -0.066 / -0.085 / -0.118 %/10 mV |
| power_500_mw | 6.56 mW |
| cpu_s | 3318 s |

Its CPU time was not compared with a run of the former leg made at the same time, so it says little about the saving. The pushing is small and of the other sign from the per-bit DAC's figures at tt (bench run above); the next section gives the cause.

### Supply pushing with the filtered static part

The bench's pushing is the ring's frequency 5 ns after a 20 mV sag. The DAC's filter capacitor C1 goes to VDD, as the static copy N4's source does, so through a fast sag N4 keeps its gate-source voltage, and the static part, which is most of VBM's current near VMID and carries the supply part of R3, moves only with N4's drain voltage until the filter has followed (6.6 us). With the per-bit DAC the whole current followed the supply at once. The sag mode of the bias design runs shows it on the bias alone (`ECPLL_JOBS=3 build/venv/bin/python design/ring_bias_design.py sag`, CTR 128, VCTRL 0.35 V, both supplies and the starve devices' drain level stepped by -20 mV in 200 ps; the per-bit DAC from the netlists of 8fc0e9e through ECPLL_NETLIST; schematic transistors):

| Stage current, NMOS / PMOS starve device, for -20 mV | tt | ss | ff |
|---|---|---|---|
| Present DAC, 5 ns after the step | -2.20 / -2.36 % | -3.13 / -3.33 % | -1.90 / -1.95 % |
| Present DAC, 50 ns after the step | -2.21 / -2.37 % | -3.14 / -3.33 % | -1.92 / -1.97 % |
| Present DAC, settled (operating points) | -4.22 / -4.41 % | -5.02 / -5.28 % | -3.92 / -4.01 % |
| Per-bit DAC, 5 ns after the step | -3.55 / -3.73 % | -4.24 / -4.49 % | -3.32 / -3.39 % |
| Per-bit DAC, settled | -3.56 / -3.74 % | -4.26 / -4.51 % | -3.33 / -3.40 % |

A sag also speeds the ring at a held current, because its nodes swing less. At tt the per-bit DAC's +0.57 %/10 mV (bench run above), about -1.1 % of f for the sag with -3.6 % of current and a response near 0.96, puts that term near +2.3 % for -20 mV. With -2.2 % of current the present DAC leaves about +0.2 %, which is the -0.07 to -0.12 %/10 mV that the ring bench measured at tt. Above the filter's corner (about 25 kHz), where supply noise reaches the output past the loop, the ring is therefore less pushed than before; below it the settled figures hold, and the loop, whose bandwidth is near 2 MHz, takes that out.

The ring, model, loop and bias benches have since run on the present leg at every corner in the clean-clone sign-off run of 0bfb18a (README), and the ring bench before the change of its table at ss and ff in runs of each corner (ring bench at ss: cover 6.76 / 6.42 / 5.40 %, Kvco/f 0.406 to 0.520 /V, CTR range -17.2 / +14.3 %, drift 11.3 / 8.7 / 6.8 %, 3036 CPU-s; at ff: Kvco/f 0.497 to 0.580 /V, CTR range -20.4 / +19.7 %, drift 15.4 / 14.7 / 15.2 %, 3773 CPU-s). Not run on the present leg: the carries design run at tt and ff and at 0.35 V.
