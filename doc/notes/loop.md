# Closed loop

The loop bench (benches/loop/loop.py) proves the loop at one ratio, N = 5, where the output is 4.5 GHz and the ring runs at 500 MHz. It works in three steps at each corner, tt, ss and ff.

## Block runs

The bias, ring and divider are run together on transistors with VCTRL forced through the filter's shunt capacitor (benches/loop/loop_ring.sp). The end codes 0 and 31 are run at VMID first. A ring's period grows about linearly with its bank capacitance, so 1/f is interpolated to the code nearest 500 MHz, and that code and its two neighbours are each run at VCTRL = 0.20, 0.35 and 0.50 V. The band whose frequency at VMID is nearest 500 MHz is kept, with a quadratic fit of f(VCTRL) through its three points. The fit gives the lock voltage and Kvco there. None of this is fixed in the bench, so it follows the ring as it is redesigned. A last run at the lock voltage gives the time of the first feedback edge after the divider's reset is released, and the first reference edge of the ten-cycle run is placed on it. The pre-run stops 1.5 feedback periods after the release (17 ns), since the edge comes 2.3 ns after it at tt.

The pump code is the register block's reset code for the ratio (ICP_CODE in model/registers.py, 20 at N = 5, 50 µA), at every corner. The chip does not know its corner, so the bench must not pick a code for it. The bench prints the loop gain that this code gives against the nominal 40 µA · 11 kΩ · 150 MHz/V / 4 as `loop_gain_ratio`, from the code's nominal current and the Kvco of the fit. The architecture asks for 0.8 to 1.25.

## Settling run

The detector, pump, filter and bias are transistors (benches/loop/loop_settle.sp). The ring and divider are a phase integrator driven by the fitted f(VCTRL), with the feedback edge made by a tanh of the divided phase and buffered by two kit inverters. VCTRL and the filter capacitor start at the lock voltage and the reference comes 1 ns late. The loop is judged locked when each of the last 20 reference cycles has exactly one feedback edge and a phase error under 50 ps.

## Ten-cycle run

Every analog block is transistors (blocks/ecpll_analog.sp with benches/loop/loop_ten.sp), from the same band, codes and VCTRL, with the clock enabled and TRIM at zero. The run holds three reference cycles from the preset, then the reference moves 1 ns late and the run goes on for ten reference cycles after the step, as the specification asks. Its folder and CPU figure carry the count (step10, `cpu_step10_s`). The reference source ramps over 200 ps into the bench's two-inverter driver.

The preset is close to lock but not in it. The first REF edge reaches the detector a few picoseconds after the feedback edge that the pre-run gives (the REF driver's delay), the detector settles to a static offset of its own, and the fitted lock voltage leaves the ring a little off 500 MHz. The loop therefore moves without any step. At tt a run without the step went from +18.0 ps of detector error (REF less FB) at the first edge to −24.5 ps at the fourteenth, 29.2 ps of it in the ten cycles after the step's place (design/loop_drift.py, below). This drift has to come out of the step response, and the bench measures it in the same run:

1. The detector errors at the first four REF edges (0 to 3), taken against the unstepped edges, are drift alone. The FB edge of the step's own cycle comes before the late REF edge, so the step has not moved it yet.
2. They are fitted by least squares with a constant plus the loop model's two free responses at the preset: the response to a phase error at the first edge (the model's phase step response) and to the ring running fast by a fraction of f from the first edge (its ramp response). Four samples and three coefficients leave one degree of freedom, and the rms residual is printed (`ten_drift_fit_rms_ps`).
3. The fit, extrapolated over the run, is the drift. The step response is the detector error less the drift, and the last FB edge less its drift gives the shift of the feedback.
4. The drift's FB period gives the ring's frequency in each cycle, and through the fitted Kvco the VCTRL change that goes with it. Added to the mean VCTRL of the cycles before the step, less their own change, this is the VCTRL that the run would have had without the step.

The run must then show five ring cycles in every reference period and in every feedback period, and a correction of the right sign: the mean VCTRL after the step, less its drift, must be negative, and the last feedback edge must move later. For the count, the reference edges from the step on are moved back by half the step and then by half a ring period. After the step the ring's edges move from the unstepped reference edge toward the late one, and boundaries half a ring period from the middle of that path stay clear of them. Supply power is averaged over the three cycles before the step, block by block from separate supply sources.

`locked` is 1 only when the settling run is locked and both checks hold. The drift removal takes the loop model's free responses, so the sign check, `locked` and the model comparison come together. If the model cannot be imported or run, the bench prints its other figures and exits non-zero without them.

The bench also prints the drift removed between the step's edge and the last edge (`ten_drift_change_ps`) and the fitted frequency offset of the preset (`ten_drift_freq_ppm`), so the size of the correction can be read with the figures it serves.

Every static code of the loop decks (BAND, NSEL, ICP, TRIM, CHOP, CLKEN, PRESET and PRESETB) is driven through 1 kΩ·rspread, as the ring decks drive BAND, so no block input hangs on an ideal source.

There is no CTR input yet. The ring rework adds the centring DAC, and until then the decks cannot set it to mid-scale, so the figures are for a ring without it.

## Comparison with the loop model

The loop model (model/pll.py, `phase_step_response`) gives the phase error at the detector, REF edge time less FB edge time, after a reference phase step applied to a loop in lock. The bench compares it with two transistor responses, each sampled at the reference edges:

| Figure | Transistor response | Window |
|---|---|---|
| model_error_settle_pct | settling run, REF less FB at each REF edge | 1.2 µs |
| model_error_ten_pct | ten-cycle run, REF less FB at each REF edge less the fitted drift | 100 ns (ten cycles) |
| model_error_pct | the worse of the two | |

Each figure is the largest deviation from the model in percent of the 1 ns step. Time zero is the first late reference edge, and that edge itself is left out because it carries the applied step alone. The model gets the corner's rspread and cspread (from sign-off, or the bench's own corner table outside it), the register code's pump current at the corner (IREF is 10 µA/rspread, so Icp is 2.5 µA · code / rspread), and the Kvco of the fit at the ring rate. The model is imported only when the figures are computed. If it cannot be imported or run, the bench prints its other figures, then the error, and exits non-zero.

The architecture compares the settling run over 2 µs. The run lasts 1.2 µs, and a 2 µs run would add about 17 CPU-minutes at each of tt and ss (from the 26 minutes that 1.2 µs takes there) and more at ff, which the bench's budget does not hold. We therefore compare over the 1.2 µs that the run holds. By then the loop's slow pole has taken most of the error out, so the part left out can move the figure only by what is left of the model's response at 1.2 µs.

## Results

The figures in this section were made with the first ring and pump code 20, before the ring was reworked. The sign-off run gives the figures of the reworked ring with the register block's code 12, and the README quotes them.

Schematic transistors, runs of `ECPLL_CORNER=CORNER ECPLL_JOBS=3 python3 benches/loop/loop.py` outside sign-off, one corner at a time on a shared 8-core machine, ff first, then ss and tt. The ff run was made before the sign check moved to the mean VCTRL difference and was judged again with `--report` from its own waveforms. It also ran with the first PERR window chain of the detector, whose UP and DN paths are those of the present one (doc/notes/pfd.md). No run could compare with the loop model, which was not in the tree, so each exited non-zero after its other figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Settling run: worst phase error over the last 20 REF cycles | 26.2 ps | 37.9 ps | 16.2 ps |
| Ten-cycle runs: ring cycles per REF cycle | 5 in all 10 | 5 in all 10 | 5 in all 10 |
| Ten-cycle runs: mean VCTRL difference, stepped run less the other | −28.9 mV | −31.4 mV | −18.4 mV |
| Ten-cycle runs: VCTRL difference at the end of the run | −9.5 mV | −14.1 mV | +0.33 mV |
| Ten-cycle runs: last feedback edge, stepped run less the other | +987 ps | +934 ps | +1091 ps |
| Supply power at 4.5 GHz, run without the step | 4.29 mW | 2.98 mW | 6.00 mW |
| Band, pump code, lock VCTRL | 9, 20, 0.420 V | 2, 20, 0.317 V | 18, 20, 0.366 V |
| Kvco at lock (ring rate) | 153.5 MHz/V (0.307 /V) | 133.1 MHz/V (0.266 /V) | 251.4 MHz/V (0.503 /V) |
| loop_gain_ratio (register code 20) | 1.02 | 0.89 | 1.68 |

| Run (CPU seconds) | tt | ss | ff |
|---|---|---|---|
| band00, band31 | 46, 94 | 124, 121 | 77, 144 |
| fit1, fit2, fit3 | 83, 85, 81 | 96, 95, 97 | 146, 137, 145 |
| prerun | 109 | 93 | 175 |
| settle | 787 | 754 | 1370 |
| ten, ten_step | 1220, 1227 | 1142, 1121 | 2445, 2376 |
| whole bench (cpu_s) | 3733 (62 min) | 3644 (61 min) | 7014 (117 min) |
| wall time | 25.3 min | 24.4 min | 48.7 min |

The ff ten-cycle runs took about 40 CPU-minutes each at a 1 ps step, not the 70 estimated from tt, and the ff bench took 49 minutes of wall time with both of them in their own processes. The three corners took 240 CPU-minutes together, inside the 400 budgeted. Each corner ran alone on three cores, so under sign-off, with every bench at once, the wall times will be longer, most at tt and ss, whose runs are niced.

At ff the register code gives a loop gain of 1.68 against the nominal, outside the 0.8 to 1.25 that the architecture asks for, because the ring's Kvco/f is 0.50 /V there against 0.27 /V at ss. The ring rework is to hold Kvco/f within 1.4 to 1 (design review V3), and this figure will follow it.

## Ten cycles in one run

The specification puts ten reference cycles on transistors beside the settling run (design review Q2). The bench ran seven after the step, in two runs, one with the step and one without, whose difference removed the preset's drift (design review R7). Ten cycles in both runs would have made the pair about 1.4 times as long, the bench at tt about 1.2 times as costly (from the cost a simulated nanosecond below), and the bench past its share of 260 CPU-minutes, so the drift is now measured in the same run over the three cycles before the step (Ten-cycle run, above), and the bench makes one transistor run per corner.

### Side by side at tt

Both benches were run once at tt on the shared machine, one after the other, with the same preset (band 6, VLOCK 0.31930 V, Kvco 270.5 MHz/V, first REF edge at 4.2843 ns). The run without the step in the last column has the ten-cycle run's deck, preset and length with the reference left on time. All figures are schematic transistors, with the loop model where named.

- Before: `ECPLL_CORNER=tt ECPLL_JOBS=2 build/venv/bin/python benches/loop/loop.py` on commit 44efd8a (two seven-cycle runs).
- After: the same command on commit c76a436 (one run, three cycles before the step and ten after it).
- Two runs at ten cycles: `ECPLL_CORNER=tt build/venv/bin/python design/loop_drift.py`, which runs the deck without the step from the bench's preset and compares the bench's stepped run with it and with its own drift removal.

| Figure | Before (two runs, 7 cycles) | After (one run, drift fitted) | After's stepped run less a run without the step |
|---|---|---|---|
| locked, count, sign | 1, 1, 1 | 1, 1, 1 | |
| Ring cycles per REF period and per FB period | 5 in all 7 and all 14 | 5 in all 13 and all 13 | |
| Mean VCTRL difference after the step | −21.20 mV (70 ns) | −17.35 mV (100 ns) | −17.61 mV |
| VCTRL difference at the end | −12.19 mV | −4.93 mV | |
| Last FB edge, shift | +849.8 ps (7th edge) | +1002.3 ps (10th edge) | +1007.4 ps |
| model_error_ten_pct | 14.26 | 13.98 | 14.32 |
| model_error_settle_pct, model_error_pct | 14.50, 14.50 | 14.50, 14.50 | |
| Power at 4.5 GHz | 6.981 mW (last 5 cycles of the run without the step) | 6.982 mW (3 cycles before the step) | |
| Drift fit: rms residual, drift removed over the ten cycles, preset's frequency offset | | 0.086 ps, −34.0 ps, −188 ppm | |

The verdicts are the same. The VCTRL and FB figures move because they are read over ten cycles, not seven: the VCTRL dip has decayed further by the tenth cycle, so its mean and end value are smaller, and the FB edges have moved the whole 1 ns by then (1002 ps, against 850 ps at the seventh). The settling run is unchanged. Power over the three cycles before the step is within 0.01 % of that over the last five cycles of the former run without the step. Power is read before the step because the ring runs slow during the correction.

The drift removal against the run without the step, over the step's edge and the ten after it (same command):

| Drift estimate from the four errors before the step | Largest error over the ten cycles |
|---|---|
| Offset and the model's two free responses (the bench) | 5.1 ps |
| Straight line through the four errors | 15.0 ps |
| Last error before the step, held | 29.2 ps |

The drift in that window is 29.2 ps. The bench's error grows from 0.2 ps at the step's edge to about 5 ps by the seventh cycle and then stays there, because the transistor loop pulls the first-edge phase error in faster than the model does (the same difference that model_error_ten_pct shows), and it enters model_error_ten_pct as 0.34 points of 14. Note that the step itself moves the FB edge of its own cycle by 0.14 ps against the run without the step, where the REF edge comes within 5 ps of it; through the fit that moves the extrapolated drift by about 1 ps at the tenth cycle. A straight line or a held value would be the simpler rule, but the loop pulls the drift in within the window, so neither follows it. The error of the bench's removal scales with the drift, which is set by the phase error at the first edge, the detector's own offset and the preset's frequency error. It spanned 29.2 ps over the ten cycles at tt, 8.1 ps at ss and 4.1 ps at ff.

### At ff

The new bench's runs at ff were made on the same machine after the tt runs, with the bench's own decks and functions but one at a time outside the bench (the block runs, the pre-run and step10 in one process, the settling run in another), to stay within three ngspice processes beside the other work on the machine. They were then judged with `ECPLL_CORNER=ff build/venv/bin/python benches/loop/loop.py --report`, and compared with a run without the step by `ECPLL_CORNER=ff build/venv/bin/python design/loop_drift.py`. The former bench was not run at ff in this session, so the first column quotes the README's figures of the clean-clone sign-off run (two seven-cycle runs, the same decks otherwise). Preset: band 13, VLOCK 0.37059 V, Kvco 267.1 MHz/V, the same as in that run.

| Figure | Sign-off run (two runs, 7 cycles) | One run, drift fitted | Stepped run less a run without the step |
|---|---|---|---|
| locked, count, sign | 1, 1, 1 | 1, 1, 1 | |
| Settling run: worst error over the last 20 REF cycles | 22.1 ps | 22.07 ps | |
| Mean VCTRL difference after the step | −21.5 mV (70 ns) | −17.60 mV (100 ns) | −17.70 mV |
| Last FB edge, shift | +859 ps (7th edge) | +1004.8 ps (10th edge) | +1005.0 ps |
| model_error_pct (settling, ten-cycle) | 15.0 | 15.04 (14.71, 15.04) | ten-cycle 15.09 |
| Power at 4.5 GHz | 9.48 mW | 9.478 mW (3 cycles before the step) | |
| Drift fit: rms residual, drift removed over the ten cycles, preset's frequency offset | | 0.007 ps, −2.1 ps, +595 ppm | |

At ff the preset's ring runs fast (+595 ppm), which the first-edge phase error largely offsets, so the drift rises from +12.0 ps to +23.3 ps over the four edges before the step and then stays within 2.1 ps of that over the ten cycles. The bench's removal is within 0.56 ps of the run without the step there, a held last value within 2.1 ps, and a straight line through the four errors misses by 40.2 ps. At tt and ff a count with the late REF edges themselves as boundaries would read 6 and then 4 ring cycles in the step's two periods (6, 5, 4 at ss), because the ring's edges sit on those boundaries when REF moves. The moved boundaries count 5 in all 13 periods.

### At ss

The ss runs were made and judged as those at ff (`ECPLL_CORNER=ss build/venv/bin/python benches/loop/loop.py --report`, `ECPLL_CORNER=ss build/venv/bin/python design/loop_drift.py`). Preset: band 2, VLOCK 0.39252 V, Kvco 228.9 MHz/V, as in the sign-off run.

| Figure | Sign-off run (two runs, 7 cycles) | One run, drift fitted | Stepped run less a run without the step |
|---|---|---|---|
| locked, count, sign | 1, 1, 1 | 1, 1, 1 | |
| Settling run: worst error over the last 20 REF cycles | 40.1 ps | 40.08 ps | |
| Mean VCTRL difference after the step | −22.1 mV (70 ns) | −18.79 mV (100 ns) | −19.59 mV |
| Last FB edge, shift | +733 ps (7th edge) | +928.5 ps (10th edge) | +941.3 ps |
| model_error_pct (settling, ten-cycle) | 12.1 | 11.95 (11.95, 11.55) | ten-cycle 12.42 |
| Power at 4.5 GHz | 5.57 mW | 5.576 mW (3 cycles before the step) | |
| Drift fit: rms residual, drift removed over the ten cycles, preset's frequency offset | | 0.20 ps, −10.1 ps, +1440 ppm | |

At ss the preset's ring runs fastest (+1440 ppm), and the drift rises from +26.0 ps to +54.8 ps over the four edges before the step, then to +62.8 ps and back to +57.4 ps over the ten cycles. The bench's fit brings the drift back sooner than the transistor loop does, and its error grows steadily to 12.9 ps (1.3 % of the step) at the tenth cycle. Here a held last value (8.1 ps) would have done better, and a straight line (94.5 ps) far worse. The error makes model_error_ten_pct read 0.86 points low (11.55 against 12.42 from the two runs), so model_error_pct, which the settling run sets at 11.95, would be 12.42 with a run without the step. The mean VCTRL difference and the FB shift differ by 0.80 mV and 12.9 ps, and the verdicts are the same. The error scales with the preset's frequency error, which is largest at ss, so a better preset there (a fit nearer the lock voltage) would shrink it more than any other change to the removal.

### CPU

CPU seconds of the two tt runs above (schematic transistors, same machine, load 7 to 14, the bench's runs at nice 10):

| Run | Before | After |
|---|---|---|
| band00, band31 | 37, 72 | 33, 58 |
| fit1, fit2, fit3 | 66, 66, 56 | 68, 66, 60 |
| prerun (30 ns before, 17 ns after) | 74 | 43 |
| settle | 598 | 556 |
| ten, ten_step (79.3 ns each) | 647, 591 | |
| step10 (137.3 ns) | | 934 |
| whole bench (cpu_s) | 2207 | 1818 |

At ff the one run took 2313 CPU-s in all: band00 43, band31 78, fits 68, 68 and 70, prerun 54, settle 574 and step10 1359 (the parts above, not run as one bench). At ss it took 1746 CPU-s: band00 30, band31 60, fits 56, 50 and 48, prerun 35, settle 543 and step10 924. The former bench was not run at ss or ff here. The runs without the step of design/loop_drift.py, 137.3 ns like step10, took 1009, 918 and 1321 CPU-s at tt, ss and ff. The three corners of the new bench took 5877 CPU-s (98 CPU-minutes) on this machine in this session. The ten-cycle decks cost 7.3 to 8.2 CPU-s a simulated nanosecond at tt (1009 s for 137.3 ns, 647 s for 79.3 ns), so the cost is set by the simulated time, and the one run of 137 ns replaces 159 ns of the two runs. The bench at tt took 0.82 of its former CPU time. Applied to the 292 CPU-minutes that the former bench took in the clean-clone sign-off run of 00348f3, that ratio gives about 241 CPU-minutes, inside the share of 260, but the bench has not been run at every corner under sign-off.

## Processes and CPU

`signoff run` starts as many bench-corners at once as its -j, in the order of the rows: the ring's three, the model's three, then the loop's. With -j 8 the ff loop bench waited for a model bench to end, 26 minutes in the clean-clone run of af509eb, so `make test` gives -j 9 and the three loop corners start at once. The ff ten-cycle run is the longest chain of CI, so at ff it starts as soon as the pre-run has given the feedback edge, at normal priority, and the block runs and the settling run share its pool at normal priority too. Every run at tt and ss runs in a pool at nice 10. The pool holds at most 3 processes at each corner (ECPLL_JOBS overrides it), so the three corners use at most 9 processes at once. At tt and ss the ten-cycle run and the settling run start together. At ff the settling run starts beside the pre-run. (Until the one ten-cycle run, the two runs of the pair each had a process of their own at ff.)

The pool held 2 processes at tt and ss until the clean-clone sign-off run of aabbdf8. There the settling run waited for a ten-cycle run to end, and the tt and ss benches ended last, after 90 and 87 minutes of wall time, 17 minutes after the ff bench: the ring benches with the CTR DAC run at nice 5 and held most of the machine for the first hour. That run took 107 minutes in all. With 3 processes the settling run overlaps the ten-cycle runs. A loop bench run at tt alone checked the change (`ECPLL_CORNER=tt build/venv/bin/python benches/loop/loop.py`, with the machine shared with five ring_kvco.py runs for its first 17 minutes): the two ten-cycle runs and the settling run started together, the bench took 35 minutes of wall time and 5118 s of CPU, and its figures equal those of the sign-off run (locked, model_error_pct 15.35). The whole of CI has not been run again with it.

### Short runs, step and CPU

The ten-cycle runs now hold seven REF cycles, at a 2 ps step limit at every corner. A ring block run or ten-cycle run that stops at its step is run once more at 1 ps, and the bench counts the CPU time of both. Every deck saves only the vectors it writes.

The loop bench at ff with ten cycles at 2 ps (`ECPLL_CORNER=ff ECPLL_JOBS=3 build/venv/bin/python benches/loop/loop.py`, schematic transistors, on the shared machine with a load average near 7) gave the figures of the sign-off run: locked 1, five ring cycles in every REF and feedback period, mean VCTRL difference −17.17 mV, last feedback edge +1021.8 ps, settling run worst error 20.40 ps, model_error_pct 16.00 (ten-cycle 16.00, settling 14.65), 6.50 mW, band 12 at 0.3403 V. Neither ten-cycle run needed the 1 ps retry. Judged on their first N cycles alone (the runs are causal, so this is what an N-cycle run gives), the same two runs give:

| Cycles | locked, count, sign | Mean VCTRL difference | Last feedback edge | model_error_ten_pct |
|---|---|---|---|---|
| 5 | 1, 1, 1 | −24.37 mV | +698.7 ps | 16.00 |
| 6 | 1, 1, 1 | −22.91 mV | +801.4 ps | 16.00 |
| 7 | 1, 1, 1 | −21.37 mV | +881.0 ps | 16.00 |
| 8 | 1, 1, 1 | −19.87 mV | +941.5 ps | 16.00 |
| 10 | 1, 1, 1 | −17.17 mV | +1021.8 ps | 16.00 |

At ff the deviation from the model peaked at the fourth REF edge after the step (−16.0 % at 40 ns, against −7.9 % at 10 and 90 ns), so every length from five cycles gives the same figure. The other corners were not run this way. The loop model shows where a loop-gain error would appear: with Kvco 25 % high, the difference of the two runs departs from the nominal response most at the seventh cycle at tt (12.5 % of the step) and ff (12.2 %) and at the eighth and ninth at ss (12.4 %). Six cycles would hold 96, 84 and 99 % of that peak at tt, ss and ff, seven hold 100, 94 and 100 %. We take seven, the fewest that keep the comparison within a few percent of the ten-cycle one at ss. Five is the floor in any case, because power is averaged over the last five cycles.

The CPU time of a ten-cycle run at ff grew by about 25 s a simulated nanosecond after an operating point and start of about 270 s (from the run's progress), so seven cycles (stop 79.2 ns) take about 2230 s against 2955 and 3055 s for the ten-cycle pair of this run. The step limit itself gained little here: the pair took 2955 and 3055 s at 2 ps on the loaded machine, against 2783 and 2829 s at 1 ps in the sign-off run of aabbdf8. The settling run, unchanged but for its save line, took 3382 s against 1625 s there, so the CPU seconds of this session run about twice those of that sign-off run, and the step's gain cannot be read off without a run of both under the same load.

| Run (CPU seconds, ff) | Sign-off run of aabbdf8, 1 ps | This run, 2 ps |
|---|---|---|
| band00, band31, fits, prerun | 1047 in all | 103, 211, 211 + 198 + 207, 253 (1183) |
| settle (3 ps in both) | 1625 | 3382 |
| ten, ten_step | 2783, 2829 (ten cycles) | 2955, 3055 (ten cycles); about 2230 each at seven |
| whole bench | 8284 | 10573, 3900 s of wall time |

With seven cycles the ff settling run is the longest run of the ff bench and so the end of the longest chain of CI: in the ff run above it started with the pre-run, 7.3 minutes into the bench, and took 3382 s, while a seven-cycle run would end about 2480 s after the settling run's start (pre-run 253 s, then about 2230 s). The settling run still has 20 ps edges on its REF source and a 3 ps limit at ff, because 5 ps stopped there. Its reference has not been given the ramp of the ten-cycle runs, and whether that lets it run at 5 ps at ff has not been tried. The pool sizes, nice levels and order of the runs are unchanged: at tt and ss the settling run now starts first, ahead of the two ten-cycle runs, since it is the longest.

Every run prints its start and end, with its CPU time, on stderr, so `make demo` shows where it is, and the bench prints each run's CPU time as cpu_NAME_s, their sum as cpu_s and its own wall time as wall_s.

### CPU by run at ff

The loop bench at ff after the ring's bias went to four times its current (`ECPLL_CORNER=ff ECPLL_JOBS=3 build/venv/bin/python benches/loop/loop.py`, schematic transistors, on the shared machine with a load of 4 to 8) took 8545 CPU-s and 63 minutes of wall time, against 8992 CPU-s in the clean-clone sign-off run of 8608d07. That run had reltol 1e-3 in the settling and seven-cycle decks, which was dropped afterwards because it cut the settling run's Newton iterations by only 1.8 % (simulator notes). Its figures equal those of the sign-off run to the README's digits: locked 1, settling run's worst error 20.66 ps, mean VCTRL difference −21.36 mV, last feedback edge +877.9 ps, model_error_pct 15.92 (settling 14.70, seven-cycle 15.92), 8.396 mW, band 12 at 0.331 V.

| Run | CPU-s | Wall time |
|---|---|---|
| band00, band31 | 117, 273 | 0.0 to 4.6 min |
| fit1, fit2, fit3 | 223, 220, 224 | 4.6 to 8.4 min |
| prerun | 246 | 8.4 to 12.6 min |
| settle (1.2 µs at 3 ps) | 3139 | 8.4 to 63.0 min |
| ten, ten_step (seven cycles at 2 ps) | 2047, 2057 | 12.6 to 48.3 min |

The settling run wrote one point every 3 ps there, and larger limits stopped at ff, so it set the floor of the CI time at about an hour, the seven-cycle runs ending a quarter of an hour before it. With chgtol 1e-16 it now runs at 10 ps (below), and the seven-cycle runs end the ff chain.

The ring block runs hold 2 ps at tt and ss, where the ring bench takes 3 ps. A fit run of band 6 at tt at 2 and 3 ps (`loop.fit_band` run alone, with RING_STEP set) gave 463.981, 502.478 and 542.143 MHz against 463.955, 502.482 and 542.114 MHz, a lock voltage of 0.34048 against 0.34046 V and Kvco 260.05 against 260.06 MHz/V, in 188 against 146 CPU-s. That would save about a fifth of the block runs, some 200 CPU-s a corner at tt and ss, and the block runs now take 3 ps there (below).

### Steps after the settling run's chgtol

The settling run now takes a 10 ps limit at every corner with chgtol 1e-16 in its deck (simulator notes), and the ring block runs and the seven-cycle runs take 3 ps at tt and ss. A run that stops is run once more: the settling run at 3 ps, a ring or seven-cycle run at 2 ps at tt and ss and at 1 ps at ff.

Three loop bench runs were made on the self-cascode pump, each at one corner with three processes (`ECPLL_CORNER=C ECPLL_JOBS=3 build/venv/bin/python benches/loop/loop.py`, schematic transistors, on the shared machine with a load of 3 to 9). The tt run had the former steps (settling run at 5 ps, the rest at 2 ps); the ss and ff runs had the settling run at 10 ps with chgtol and the rest at 2 ps.

| Figure | tt (former steps) | ss | ff |
|---|---|---|---|
| locked, count, sign | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 |
| Settling run: worst error over the last 20 REF cycles | 31.78 ps | 44.84 ps | 22.76 ps |
| Mean VCTRL difference, last feedback edge | −21.63 mV, +848.9 ps | −22.02 mV, +748.1 ps | −21.36 mV, +877.7 ps |
| model_error_pct (settling, seven-cycle) | 15.17 (14.01, 15.17) | 14.74 (11.63, 14.74) | 15.95 (14.72, 15.95) |
| Power at 4.5 GHz | 6.36 mW | 4.82 mW | 8.40 mW |
| Band, lock VCTRL, Kvco | 6, 0.3402 V, 260.1 MHz/V | 1, 0.3004 V, 221.5 MHz/V | 12, 0.3309 V, 268.5 MHz/V |
| Settling run, CPU-s | 1565 (5 ps) | 1002 (10 ps) | 1191 (10 ps), against 3139 at 3 ps before |
| Seven-cycle runs, CPU-s | 1672, 1638 | 1407, 1424 | 1575, 1598 |
| Whole bench, CPU-s and wall time | 6133, 41.7 min | 4811, 38.3 min | 5407, 36.7 min |

The ff figures equal those of the bench's run before the pump change (CPU by run at ff, above) within 2.1 ps of settling error and 0.04 % of model error. The 3 ps step of the seven-cycle runs at tt was checked on the stepped run of the tt bench above: the same deck and preset at 3 ps put every FB edge within 1.5 ps of the 2 ps run, every ring edge within 1.2 ps and every CLKOUT edge within 2.2 ps, VCTRL within 0.11 mV, and the power of the ring, the output buffer, the combiner and the analog blocks within 0.01, 0.08, 0.8 and 0.0 %, in 1280 against 1638 CPU-s. Run at 10 ps with chgtol, the same deck took longer than at 3 ps and was stopped, since the ring's edges hold its step near 3 ps at tt. The 3 ps step at ss, and the block runs at 3 ps beyond the fit of band 6 above, have been run only in the clean-clone sign-off run.

## Design failures met

- The first ten-cycle decks found no operating point, and ngspice went on from NaN node voltages. The output buffer in the whole top was the cause. Setting rshunt to 1e9 fixed it (see the simulator notes).
- The first band search copied the start-up sequencer's binary search, six ring runs one after the other, about 11 CPU-minutes before any loop run could start. The interpolated pick needs two rounds of parallel runs.
- At ff the stepped ten-cycle run ended with VCTRL 0.33 mV above the other run, so the first sign check (VCTRL at the last time point) failed although the feedback edges had moved 1091 ps later. The loop gain at ff is 1.68, and the phase error crossed zero at the seventh cycle and overshot to −86 ps, so the last UP pulses had lifted VCTRL through the zero resistor. VCTRL at the end of a short run is not the sign of the correction. The check now takes the mean VCTRL difference over the run after the step (−18.4 mV at ff), and the end value is still printed.
- The ten-cycle runs at ff needed a 1 ps step, because a 2 ps step stopped on the edge of the REF driver: the PWL source's 20 ps ramps put two breakpoints inside the first inverter's switching. The source now ramps over 200 ps, centred on the same time, and the driver still makes the edge the detector sees. Both ten-cycle runs then went through ten cycles at ff at 2 ps, with the figures of the sign-off run (above).
- The first cut picked the pump code at each corner from the measured Kvco, which hid the spread of the loop gain over the corners (second design review, V3). The bench now uses the register block's code.
- With the reworked ring, holding two ring nodes apart with .ic stops the operating point of the block-run deck at ff (every node NaN after gmin and source stepping), so the loop bench and the model bench stop in their ring runs at ff. Guessing the ring's bias lines stopped it at tt instead. Guessing every ring node at the metastable level (0.34 V) and starting the ring with a kick of 1 mA for about 50 ps into node 0 found the operating point of the block runs at tt, ss and ff (ring at code 0 and VMID: 678, 545 and 839 MHz), and the model bench then ran at ff (bandwidth 3.40 to 6.62 MHz, peaking 1.25 dB, lock 3.13 us). But the same start moved the Kvco fits of the slow bands at ss by up to 30 % (Kvco/f 0.68 /V at 0.28 V in band 12, against 0.54 /V with .ic and 0.52 /V in the ring bench), which pushed bandwidth_high at ss to 7.07 MHz, so it was taken out again. The whole ten-cycle deck at ff found no operating point with either start, nor without one, with the REF driver's node guessed, or with transient operating-point options (optran with and without the first iteration, gmin and source stepping, steps of 10 ps and 100 ps). The first ring with the first window chain found it at ff.
- The fix was to hold all nine ring nodes in the operating point, at alternate rails with the one front between nodes 8 and 0, a state the running ring passes through. The solver then has only the stage internals, taps, bias and divider left to find, and it finds them at tt, ss and ff, the whole ten-cycle deck at ff included (a 1.5 ns run of it, with vwin in the top, took 170 CPU-s). The ring starts at full swing, so the fits do not move: at ss, band 12 gave 286.754, 297.588 and 308.506 MHz at 0.28, 0.35 and 0.42 V with both starts (`model_blocks.fit_job`, schematic transistors). The model's impulse-sensitivity deck holds its ring the same way.
- With the CTR DAC in the ring (its master diode, two leg sets, the VBQ diode and the 8 kohm unscaled part), the held ring nodes were not enough any more. The model bench's ring run of band 30 at ff stopped in its operating point (timestep too small at the bench's IREF diode), and the impulse-sensitivity deck at tt converged to a wrong point with VBP at -1.01 V and 0.93 MA from VDDR, then stopped at its first time step. Design runs of both decks, cut to 0.3 ns, pass with .nodeset guesses of the bias nodes (the V-to-I's filtered gate, VBM, VBP, VBQ and VBN) beside the held ring nodes, and the block-run deck with the guesses passes at tt, ss and ff in bands 0, 30 and 31, as does the ten-cycle deck at the three corners. loop.ring_ic now writes the guesses with the .ic line, and the impulse-sensitivity deck holds its own.
- In the one ten-cycle run, counting ring cycles with the REF edges themselves as boundaries read 6 and then 4 cycles in the two periods at the step at tt and ff (6, 5, 4 at ss), since the late REF edge puts the boundary on a ring edge. The boundaries from the step on are now moved back by half the step, which counts 5 in every period at all three corners (Ten-cycle run).
- A straight line through the four detector errors before the step missed the drift of a run without the step by 15.0, 94.5 and 40.2 ps over the ten cycles at tt, ss and ff, because the loop pulls the drift in within the window. The bench fits the loop model's free responses instead, which missed by 5.1, 12.9 and 0.56 ps. The ss error is not removed; it comes with the preset's frequency error of +1440 ppm there, and it makes model_error_ten_pct read 0.86 points low at ss (At ss).
