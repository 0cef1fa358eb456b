# Ring

The ring is nine identical current-starved inverters (`ring_stage`) in a loop, with no NAND stage. Each stage is a starve PMOS, a switch pair and a starve NMOS in one stack, so both edges of every node are set by a starved current. The starve gates hang on two bias lines, VBP and VBN, made by `ring_vi` for all nine stages. Every stage output (ring node k) carries a fixed capacitor of 590 fF, a 5-bit binary bank of 68 fF units switched to VSS by B0 to B4, and two identical tap buffers (`ring_tap`). The hand-written block is blocks/ring.sp.

| Port | Direction | Function |
|---|---|---|
| VCTRL | in | loop filter voltage, 0.20 to 0.50 V, frequency rises with it |
| IRING | in | the bias block sinks 20 uA from the diode-connected PMOS on this pin |
| B0 to B4 | in | band code (B0 is the LSB), code 0 has no bank capacitor and is fastest |
| T0 to T8 | out | tap buffer outputs in phase with ring nodes 0 to 8, one per combiner input pair |
| CKDIV | out | second buffer on node 0, to the divider clock and the band counter |
| VDD, VSS | supply | 0.7 V and ground |

## Bias and V-to-I

The starving current is a fixed part plus a fine part. The fixed part is 8 x IRING (160 uA) from a PMOS mirror of the IRING diode. The fine part comes from a complementary pair of degenerated converters. An NMOS with 14 kohm to VSS adds current that rises with VCTRL, and a PMOS with 14 kohm to VDD removes current that falls with VCTRL, each copied twice into the VBN diode. The two halves cancel near VDD/2 (VMID), so the total there is the fixed part. An NMOS converter alone would have been enough above mid-range, but the NMOS is below threshold at 0.20 V, so the downward reach would have been lost. With both halves in square law their difference is linear in VCTRL, and each half keeps the slope up where the other one fades.

Because IRING follows IREF, which comes from a bandgap voltage across a resistor of the same kind, and the degeneration resistors are {14k*rspread}, the slope and the fixed part scale together and Kvco/f does not move with the resistor spread. The VBN diode is mirrored 1:48 into each starve NMOS, and a second 1:1 branch copies the total into the VBP diode for the starve PMOS.

The bias diodes carry 160 uA, not the 40 uA we started with, because the starve gates of nine stages (about 7000 fins on each line) have to follow a VCTRL step within about a nanosecond.

## Stage sizes

The starve devices are 768 fins at l = 40n. The long channel is for flicker noise, and the width is set by edge matching (below). The starve devices run well above threshold (lightly starved), which keeps gm/Id low for matching and noise, at the cost of current. That current is what sets the node capacitance. At 500 MHz a node needs about 1 pF, which is why the fixed capacitor is 590 fF and the bank unit 68 fF. The switch pair is 288 fins each at l = 20n. Its size is set by the switching threshold that the next stage's node edge is compared against, because a ring edge takes about 2 stage delays to cross the supply and every millivolt of threshold offset is worth about 0.3 ps.

Bank switch k is 16 x 2^k fins, so the switch RC stays well under a stage delay for every weight.

The tap buffer is a 200-fin inverter followed by a 32-fin inverter. The first inverter is large for the same reason as the switch pair. It sees the slow ring edge, and its threshold offset becomes tap delay. The second inverter drives two NAND2 inputs of the combiner and 1 fF of wire. Node 0's second buffer drives CKDIV, and nodes 1 to 8 drive identical buffers into 2 fF dummies, so every ring node has the same load. The buffers isolate the node from what hangs on their outputs, so the CKDIV load (the divider clock input and the band counter) only has to be close to 2 fF.

## Mismatch

benches/ring_mismatch.py runs benches/ring_mismatch.sp. It builds 21 chains in one run, each a shaping stage, the stage under test, a next stage and a tap buffer under test, all from the leaf netlists. The driver copies `ring_stage` and `ring_tap` with a delvtrand parameter on every device and draws offsets of 25 mV/sqrt(fins) (sigma) from the named seeds 1001 to 1020, one chain per seed plus a nominal chain. Stage edge delay is taken from the input crossing to the output crossing at VDD/2, and tap delay from the ring node to the tap output.

```
ECPLL_CORNER=ss ECPLL_CELLS='ring_*' python3 benches/ring_mismatch.py --code 0
```

The figures below are from schematic transistors at ss (SS models, 0.665 V, 125 C), band code 2, VCTRL 0.35 V, one run of 106 s CPU. The tap buffer is loaded with two kit-device NAND2-sized inputs (8 + 8 fins each) and 1 fF.

| Edge | Nominal delay (ps) | 1 sigma (ps) | Budget (ps) |
|---|---|---|---|
| Stage, output falling | 136.6 | 1.11 | 0.8 |
| Stage, output rising | 151.0 | 0.82 | 0.8 |
| Tap buffer, rising | 7.5 | 0.38 | 0.6 with the combiner |
| Tap buffer, falling | 14.9 | 0.53 | 0.6 with the combiner |

The stage delay in this bench is about 30 % longer than in the running ring at the same code (107 ps per stage at about 520 MHz), because all 63 stages of the bench switch at the same time on one shared bias and pull VBN and VBP through their gate-drain capacitance. The relative spread is 0.81 % (fall) and 0.54 % (rise). Scaled to the 111 ps stage delay of a 500 MHz ring that is 0.90 ps and 0.60 ps, so the falling edge is still over its budget by about 12 %. The combiner keeps 0.34 ps of the tap-and-combiner path, which leaves 0.49 ps for the tap, so the falling tap edge is also slightly over.

## Bands

benches/ring.py runs every band in its own transient. VCTRL steps 0.20, 0.35 and 0.50 V, each held for 1.5 ns of settling plus two expected periods, and the frequency is one tap-0 period after the settling time. The band figures are computed in benches/bands.py and written to ring_bands.csv in the run folder. Outside sign-off the folder is build/runs/ring-CORNER:

```
ECPLL_JOBS=2 ECPLL_CORNER=tt python3 benches/ring.py
```

The run below is from schematic transistors at tt (2 workers, 41 min of ngspice CPU in all, 21 min wall time). One band takes 32 to 115 s of CPU, code 0 fastest and code 31 slowest.

| Figure | tt | Limit |
|---|---|---|
| Span, f(0.20 V) of code 31 to f(0.50 V) of code 0 | 211 to 914 MHz | 220 to 720 MHz or wider |
| cover_2g7_pct / cover_3g6_pct / cover_4g5_pct | 4.25 / 4.61 / 2.80 | at least 0 |
| overlap_pct | 41.6 | at least 30 |
| reach_2g7_pct / reach_3g6_pct / reach_4g5_pct | 0.56 / 0.51 / 0.39 | at least 0 |
| Kvco at 500 MHz (band 9, VCTRL 0.396 V) | 155 MHz/V | |
| Kvco/f at 500 MHz | 0.309 /V | 0.33 to 0.42 /V |
| Block power, code 0 at 914 MHz / code 31 at 235 MHz | 3.6 / 3.7 mW | 4.0 mW at 500 MHz |

The power figures are from earlier dev runs of benches/ring_osc.sp with the same stage, tap and bias sizes, but with 11 kohm degeneration, 83 fF bank units and a 4-fin IRING diode. Power at 500 MHz has not been measured on its own. Kvco/f at the 500 MHz lock point is below its window by 0.02 /V. Lowering the degeneration from 14 kohm to about 13 kohm should bring it inside, and it would also widen the reach margins, but that has not been run.

A dev run at ss (benches/ring_osc.sp, code 0, 4 ns per level) gave about 572, 592 and 604 MHz at 0.20, 0.35 and 0.50 V. Kvco/f there is only about 0.18 /V, half of tt, so reach and Kvco/f are expected to fail at ss. A dev run at ff (code 31) ran at 312 MHz at 0.20 V before it stopped on a time-step error at the first VCTRL step, so the slowest band does not reach 300 MHz at ff and the bank needs about 10 % more range. The whole bench has not been run at ss or ff.

## Drift after the band search

The band is chosen once, at start-up, and is not searched again while the loop runs. Its fine range must therefore cover the residual error of the search (up to half a band step plus one count) and also the drift of the ring with temperature and supply after the search. For example, a band found cold at 0.735 V must still hold its target with VCTRL inside 0.20 to 0.50 V at 125 C and 0.665 V. The ring bench does not yet check this: it picks its band afresh at each corner, so a ring that fails this case passes every row. The check (keep the band found at one extreme, cover the target at the other) is on the open list as band_drift.

## Failures and fixes

**Tuning too weak.** The first stage with a 40 kohm NMOS converter tuned code 0 by only 1.7 % over the whole VCTRL range (Kvco/f of 0.06 /V), because a lightly starved stage follows its current only partly. The converter was rebuilt as the complementary pair and its degeneration lowered until Kvco/f came to about 0.35 /V.

**Band switches too small.** With 2 fins per unit capacitor, code 31 ran at 310 to 416 MHz instead of about 200 MHz and drew 6.3 mW at tt. The switch RC was a large part of the period, so the bank charged only partly and burned power in the switch. The switches now have 16 fins per unit.

**Edge mismatch.** The first sizing (starve devices 256 fins, switches 96 fins, tap input 8 fins) gave 1.63 ps (fall) and 1.10 ps (rise) per stage edge and 2.1 ps per tap at ss, code 4. All stage devices were made three times larger and the tap input inverter 200 fins, which gave 1.02 and 0.87 ps per stage edge and 0.41 ps per tap with the stage delay at 134 ps (ring at about 380 MHz). The current and node capacitance went up in proportion, which brought the block to about 3.5 mW.

**Slow bias settling.** With 40 uA in the bias diodes, code 0 was still drifting 3 ns after a VCTRL step, because the diodes drive the gates of all nine starve devices. The bias current was raised to 160 uA.

**IRING compliance.** With a 4-fin diode on IRING the pin sat at 0.29 V at tt, under the 0.30 V that the bias sink needs. The diode was made 16 fins (and the fixed mirror 128 fins to keep the ratio), which lifts it to about 0.37 V.

**Transient aborts.** At tt, ngspice stopped with "timestep too small" whenever the step limit was above about 3 ps. With a 2 ps limit it still stopped in about one band in eight during a VCTRL ramp, and band 25 failed twice in a row. VCTRL now reaches the ring through 200 ohm and the 1.3 pF filter shunt capacitor, and the band bits through 1 kohm, after which no band failed in the full tt run. ring.py still runs a band that stops once more with its levels held 10 ps longer. ngspice still prints the end-of-run marker after an aborted transient, so ring.py also checks that the waveforms reach the stop time. A band once failed on a repeated time point at a breakpoint, so ring.py drops repeated points before measuring.
