# Edge spacing

The spacing bench (benches/spacing/spacing.py with its deck spacing.sp) measures how evenly the combiner's output edges are spaced at 4.5 GHz when every device carries a random threshold offset. It holds the rows edge_spacing and edge_spacing_wire2x, both at ss only. Sign-off runs it at ss and once more at ss with wire = 2.

## What the bench runs

The deck holds the ring (blocks/ring.sp) and the combiner (blocks/combiner.sp) as in the analog top, untrimmed, with PRESET off and CTR at mid-scale (128). Every tap drives the combiner's two NAND2 inputs and 1 fF of wire. CKDIV drives the divider's clock input and the band counter's 0.5 fF, and the dummy taps carry their own divider-input copies inside the ring block, as in the ring bench. CKC drives the output buffer's first inverter (`outbuf_invck`), which drives the enable gate (`outbuf_nor2`, enabled) and 1 fF for the clocks of the two enable flip-flops. VCTRL comes from a source through 200 ohm and the filter's 1.3 pF shunt capacitor, the band and CTR bits through 1 kohm. The ring current reference is the ring bench's own. The ring, the combiner and the output buffer's inverter have separate supplies, so the combiner's power is read on its own.

The ring starts at full swing from `ring_ic` (every node held at alternate rails in the operating point). The operating point also guesses the bias lines, the reference diode, the DAC's summing node and the V-to-I. A run that stops is run once more with 100 Mohm shunts in place of 1 Gohm.

The bench works in three steps:

1. Two nominal runs in band 2 (the ring bench's pick for 500 MHz at ss) at VCTRL 0.32 and 0.40 V give the VCTRL for 500 MHz, with ln f taken as linear in VCTRL. The bench fails if that VCTRL lies outside the centring window (0.28 to 0.42 V), because the band would then be the wrong one.
2. A nominal run at that VCTRL. The bench fails unless the ring runs within 0.5 % of 500 MHz.
3. Five mismatch runs at the same VCTRL, one for each of the named seeds 2601 to 2605.

Each mismatch run sets delvtrand on 239 devices: every transistor of the nine ring stages (including the bank switches), of the eighteen tap buffers (the combiner taps and the divider and dummy taps, all on the ring nodes) and of the combiner. The offsets are drawn with numpy from the seed at 25 mV/sqrt(fins) sigma, fins being nfin × nf × m, in the sorted order of the device names. The ring bias is left out, because its two lines are shared by all nine stages, so its offsets move the period and no spacing. The divider-input copies behind the dummy taps are left out as well, because they load a tap buffer's output and not a ring node.

## Figures

The spacing is taken between successive rising edges of CKC, the combiner's output at the input of the output buffer. Every crossing is at VDD/2. Each CKC edge is labelled with the ring node whose tap rose last before it, and the labels must follow the ring's order (0, 2, 4, 6, 8, 1, 3, 5, 7) with no gap, or the bench fails. The spacing from each node's edge to the next is averaged over the last five ring periods of a 21.3 ns run, so the window starts after about 10 ns. The ring period is the sum of the nine mean spacings, and spacing_error_ps is the largest deviation of a mean spacing from a ninth of its own seed's period, over the nine spacings and the five seeds.

Each spacing error is split into four parts that add up to it exactly:

| Part | What it is, for the spacing from node k to node k+2 |
|---|---|
| fall | falling output delay of stage k+1 (node k rising to node k+1 falling), less the mean over the nine stages |
| rise | rising output delay of stage k+2, less its mean |
| tap | tap-buffer delay of node k+2 less that of node k |
| combiner | tap-to-CKC delay of node k+2 less that of node k |

The bench prints the parts of the worst spacing and the rms of each part over all 45 spacings. The fall and rise rms are about the spread of one stage edge (times sqrt(8/9)), and the tap and combiner rms are about sqrt(2) times the spread of one path.

## Results

Schematic transistors, ss, from `ECPLL_JOBS=1 signoff sim signoff/ecpll.toml spacing --corner ss` at commit 69b67a1, which runs both rows, one worker each. Outside sign-off the same runs are `ECPLL_CORNER=ss build/venv/bin/python benches/spacing/spacing.py`, with ECPLL_WIRE=2 for the second column.

| Figure | wire = 1 | wire = 2 | Limit |
|---|---|---|---|
| spacing_error_ps (worst of 45 spacings) | 3.94 ps | 3.91 ps | at most 6 ps |
| Worst seed, spacing | 2604, node 4 to node 6 | 2604, node 4 to node 6 | |
| Seeds 2601 / 2602 / 2603 / 2604 / 2605 | 1.83 / 2.82 / 1.82 / 3.94 / 2.10 ps | 1.86 / 2.82 / 1.84 / 3.91 / 2.13 ps | |
| Parts of the worst: fall / rise / tap / combiner | −1.77 / −1.27 / −1.05 / +0.15 ps | −1.77 / −1.27 / −1.06 / +0.19 ps | |
| rms of all 45 spacing errors | 1.42 ps | 1.42 ps | |
| rms of the parts: fall / rise / tap / combiner | 0.83 / 0.50 / 0.80 / 0.19 ps | 0.83 / 0.50 / 0.80 / 0.22 ps | |
| Nominal run, worst spacing error | 0.073 ps | 0.077 ps | |
| VCTRL, band | 0.3788 V, 2 | 0.3804 V, 2 | |
| Ring, nominal (seeds) | 500.11 MHz (499.54 to 500.70) | 500.10 MHz (499.53 to 500.69) | |
| Combiner power, nominal | 49.0 µW | 52.4 µW | |
| cpu_s | 369 s | 369 s | about 12 CPU-minutes a run |

The worst spacing is short by 3.94 ps. Its largest part is the falling edge of stage 5, then the rising edge of stage 6 and the two taps, all of the same sign, while the combiner adds little. Doubling the wire loads moves the worst spacing by 0.03 ps, because every wire load grows alike on every path.

The nominal run's error of 0.07 ps is what is left of the uneven start from `ring_ic` after 10 ns, and it is the floor of the figure. In a 30 ns run of the nominal deck it fell from 0.09 ps over a window starting at 6 ns to 0.04 ps from 22 ns (a scratch script that was not kept). Numerical error is below that. Seed 2604 at a 1.5 ps step limit in place of 3 ps gives −3.910 ps against −3.935 ps, and every one of its nine spacings within 0.035 ps (`ECPLL_CORNER=ss build/venv/bin/python design/spacing_step.py --vctrl 0.3788 --seed 2604 --steps 3p,1.5p`, 44 and 73 CPU-s).

The stage-edge spreads seen in the ring agree with the one-stage mismatch bench of the ring notes. The fall rms of 0.83 ps is a spread of about 0.88 ps per falling edge, against 0.92 ps there, and the rise rms of 0.50 ps is about 0.53 ps, against 0.43 ps. The tap rms of 0.80 ps is about 0.56 ps per tap path, and the combiner rms of 0.19 ps about 0.14 ps per path, less than the 0.34 ps of the combiner's own mismatch bench, whose kit-inverter drivers give slower tap edges than the tap buffers.

### Falling stage edge and the spacing row

The falling stage edge spreads 0.93 ps (scaled to 500 MHz) against its 0.8 ps share of the spacing budget (design review, R6). The spacing row does not need that mended. The worst spacing is 3.94 ps against 6 ps, with its falling part at −1.77 ps. Bringing the falling spread down to 0.8 ps would shrink that part by about 14 %, some 0.25 ps, so the margin is set by the sum of all the parts and not by the falling edge alone. With spacings of about 1.4 ps rms, a spacing beyond 6 ps is a 4.2-sigma event, about 0.02 % of chips (nine spacings each) if the spacings were Gaussian and independent. The rms itself comes from 45 spacings and may be some 15 % higher, which would make it about 0.2 %.

A worst of five seeds scatters, which is why the parts and their rms are printed beside it. The same seeds gave 2.47 and 2.58 ps (rms 1.05 and 1.06 ps) when the combiner's offsets were drawn in other device orders (see the design failures below). The row is judged on the figure, and the rms says where it comes from.

## Run time

A run is two 13.8 ns pick runs, then six 21.3 ns runs, about 155 ns of ring and combiner at a 3 ps step limit, 31 to 46 CPU-s each. The bench took 369 CPU-s at ss and at ss with wire = 2 in the run above, 738 CPU-s for both rows, against the plan's 25 CPU-minutes. The pool has ECPLL_JOBS workers (2 by default) at nice 10. Under sign-off both rows run at once, so the machine sees two pools.

## Design failures

**End-of-run check against an unrounded stop time.** The first version wrote the stop time with four digits on the tran line and compared the last time point with the unrounded value, so every finished run was taken as stopped. The stop time is now rounded before both uses.

**No operating point for seed 2603 under sign-off.** The same seed ran outside sign-off, but under sign-off (another cell order in the netlist and the header's seed option) its operating point failed at the reference diode ("timestep too small, initial timepoint", node bref) at wire 1 and 2. The deck now guesses the reference, the DAC's summing node and the V-to-I as the ring bench's deck does, and a run that stops is run again with 100 Mohm shunts. No run has needed that retry since.

**Seeds moved by a redrawn cell.** Drawing the combiner cells with wires changed the order in which xschem lists their devices, so the first bench, which drew offsets in netlist order, gave the combiner's devices other offsets for the same seeds. Runs made while the cells were being redrawn gave 2.47 and 2.58 ps, with the same stage and tap parts and other combiner parts. The offsets are now drawn in the sorted order of the device names, which gave the figures above.
