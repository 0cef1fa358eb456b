# ecpll

The ecpll is a clock multiplier for the core clock of a many-core accelerator, designed pre-layout on the ASAP7 predictive FinFET PDK at 0.7 V. A charge-pump PLL locks a nine-stage current-starved ring to a 100 MHz reference at N = 3, 4 or 5 times the reference, so the ring runs at 300 to 500 MHz. The eighteen edges of the ring are combined by nine NAND2 gates and a balanced merge tree into one clock at nine times the ring rate, 2.7, 3.6 or 4.5 GHz. Only the combiner and the output buffer run at core frequency, and the divider and the detector run at the ring rate or below.

```
 REF ─► pfd ─UP/DN─► cpump ─► lpf ─VCTRL─► ring (9 taps, BAND[4:0]) ─► combiner ─► outbuf ─► CLKOUT (50 fF)
         ▲   └─PERR─► logic        ▲ PRESET/VMID  │   │ CKDIV           NAND2 x 9     enable, DCC TRIM[5:0],
         └──── FB ◄── divider /N ◄─┼──────────────┼───┘                              duty detector ─DHI─► logic
                           bias ── IREF mirrors, ICP[4:0] in IREF/4 steps, ring bias, VMID
                                                  └─► vwin ─VHI/VLO─► logic (centring, CTR[7:0])
```

The logic (rtl/) runs on REF. It searches the band by counting ring cycles, releases the loop, raises LOCK, opens the clock and trims its duty cycle, and then keeps VCTRL centred. Its register block holds the ratio and one pump code per ratio, and the chip does not know its corner, so every bench of the loop uses the register block's reset code (12 for every ratio, model/registers.py) and never a code picked for its corner.

## Results

Every figure below names the run that made it and whether it comes from schematic transistors (ASAP7 models, ideal R and C, stated wire loads), the loop model (model/, with its parameters from transistor block runs at the same corner) or the real-number models of the logic bench. "The sign-off run" is the clean-clone run of .ci/run on commit 3d26f4d, and its figures are read from that run's bench logs. The clean-clone run of f8952f9 described under "CPU time and CI time" gave the same figure for every bench that both ran.

### Closed loop at 4.5 GHz (N = 5), loop bench

From the loop bench (benches/loop/loop.py) of the sign-off run, on schematic transistors. The settling run has transistor PFD, pump, filter and bias, with the ring and divider as a phase integrator fitted to block runs at the same corner. The ten-cycle run (step10) holds every analog block on transistors, the ring with its CTR DAC at mid-scale, for three REF cycles from the preset and ten after a 1 ns REF step. The preset's own drift is fitted on the three cycles before the step (an offset and the loop model's free responses to a phase and a frequency error) and taken off the step response (loop notes). The pump code is the register block's (12) at every corner. Sign-off judged lock_typical, lock_corners, model_agreement and power met at every corner of their rows.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked (settling run locked, 5 ring cycles in each of 13 REF and FB periods, correction of the right sign) | 1 | 1 | 1 | at least 1 |
| Settling run: worst phase error over the last 20 REF cycles, from 1 ns | 32.3 ps | 40.1 ps | 22.1 ps | under 50 ps |
| Ten-cycle run: mean VCTRL after the step and last FB edge, each less the fitted drift | −17.4 mV, +1003 ps | −18.8 mV, +929 ps | −17.6 mV, +1006 ps | negative, positive |
| Model against transistors, worst of the settling run and the ten-cycle step response | 14.5 % | 12.0 % | 15.1 % | at most 20 % |
| Supply power at 4.5 GHz, three REF cycles before the step | 6.86 mW | 5.63 mW | 9.34 mW | at most 12 mW at tt |
| Band, lock VCTRL, Kvco at lock (ring rate) | 6, 0.319 V, 270.5 MHz/V | 2, 0.393 V, 228.9 MHz/V | 13, 0.371 V, 267.1 MHz/V | |

Power by block at tt: ring with its bias, CTR DAC, banks and taps 6.45 mW, output buffer with the 50 fF load 0.19 mW (0.31 mW with the former corrector), bias, detector and pump 0.17 mW, combiner 0.056 mW, divider 0.001 mW. Side by side at tt before the sign-off run, the two-run method of the former bench gave −17.6 mV and +1007 ps over the same ten cycles, and the drift removal is within 5.1, 12.9 and 0.6 ps of a run without the step at tt, ss and ff (design/loop_drift.py, loop notes); at ss that makes the ten-cycle model error read 11.55 % against 12.42 % from two runs.

### Loop model, model bench

From the model bench (benches/model/model_bench.py) of the sign-off run. The figures come from the loop model, with Kvco, Icp and its spread, the detector's reset pulse and the noise sources taken from transistor block runs at the corner. Jitter is an estimate from simulated sensitivities and device noise from .noise, because ngspice devices are silent in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, lowest and highest over ratios | 3.54 / 5.41 MHz | 3.11 / 4.79 MHz | 3.48 / 5.61 MHz | 2.5 to 6 MHz |
| Peaking, worst | 1.00 dB | 0.92 dB | 1.23 dB | at most 1.5 dB |
| Reset to LOCK, worst ratio and release | 3.66 µs | 4.57 µs | 3.13 µs | at most 5 µs |
| Loop gain against nominal, code 12, Icp ±3 sigma | 0.91 to 1.30 | 0.80 to 1.16 | 0.90 to 1.35 | 0.8 to 1.25 planned |
| Integrated jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | 3.68 ps | | | at most 5 ps at tt (stretch 4 ps) |
| UP/DN mismatch (1 sigma), static phase offset (3 sigma), reference spur | 5.82 %, 14.5 ps, −87.9 dBc | 4.56 %, 16.0 ps, −88.0 dBc | 7.20 %, 13.3 ps, −88.6 dBc | |

Jitter budget by source at tt (same run; the sources add in power):

| Source | Jitter, 100 kHz to 25 MHz at 4.5 GHz |
|---|---|
| Ring bias (VBN and VBP as one .noise output, each through its own transconductance) | 3.46 ps |
| Loop filter | 0.92 ps |
| Ring devices (impulse sensitivity and device noise) | 0.72 ps |
| Pump (white part through its on-time, flicker by the duty squared) | 0.44 ps |
| Reference | 0.17 ps |
| In all | 3.68 ps |
| Outside the figure: supply pushing at the 500 MHz lock point, and the jitter per nV/√Hz of white supply noise | −0.175 % per 10 mV, 0.024 ps |

The bias term is the largest. The combiner and the output buffer are not in the figure, because no .noise run covers them yet. The supply figures are the ring's response within a few nanoseconds, with the DAC's static part held by its 6.6 µs filter (model and ring notes).

### Combined clock: duty bench and spacing bench

From the duty bench (benches/duty/duty.py) and the spacing bench (benches/spacing/spacing.py) of the sign-off run, on schematic transistors with threshold mismatch of 25 mV/√(fins) (delvtrand) on every device of the blocks named. The duty bench feeds the nine tap buffers from ideal 500 MHz phases through bench drivers, runs the combiner and the output buffer into 50 fF over seeds 4501 to 4503, and runs the logic's chopped trim search with one comparator decision per code, each from a restart with the detector's filters preset to that code's settled averages (duty notes). The spacing bench runs the ring and the combiner at 500 MHz at ss, untrimmed, over seeds 2601 to 2605, with mismatch on the stages, taps and combiner (spacing notes). Sign-off runs both again with every wire load doubled.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Duty error after trim, worst seed | 0.66 % | 0.61 % | 0.46 % | at most 2 % (stretch 1 %) |
| Same with every wire load doubled | 0.59 % | 0.85 % | 0.55 % | at most 2 % |
| Duty error before trim with ideal tap phases, worst seed | 1.69 % | 4.62 % | 1.31 % | |
| Applied trim codes (seeds 4501 / 4502 / 4503), codes left, TRIM_FAIL | +4 / +2 / −2, 27, 0 | +12 / +9 / +4, 19, 0 | −1 / −2 / −5, 26, 0 | |
| Detector's balance point against 50 %, worst seed | −0.39 % | −0.45 % | −0.31 % | |
| CLKOUT 20 to 80 % rise / fall, CKC to CLKOUT | 13.1 / 13.9 ps, 82 ps | 21.1 / 21.1 ps, 104 ps | 8.6 / 9.4 ps, 67 ps | 25 ps planned |
| Edge spacing against a ninth of the ring period, worst of five seeds (wire 1 / wire 2) | | 3.94 / 3.91 ps | | at most 6 ps at ss |

The rebuilt corrector gives each of its two stages one slow edge loaded by binary groups of switched MOS capacitor units, so the trim is linear and monotonic: −10.6 to +11.3 % in steps of 0.340 to 0.392 % at every corner and both wire loads (design runs of design/outbuf_trim.py, output buffer notes). The error after trim is set mostly by the detector's own balance point and the step. The spacing's worst seed owes 1.77 ps to the ring's falling stage edges, 1.27 ps to the rising ones and 1.06 ps to the taps (spacing notes). doc/wire2x.md compares every margin of the two blocks at wire 1 and 2 at every corner.

### Ring bench, every band at VCTRL 0.20 and 0.50 V, VMID near the targets, the CTR ends and the drift

From the ring bench (benches/ring/ring.py) of the sign-off run, on schematic transistors, with each tap loaded by the combiner's measured input and every second buffer by a copy of the divider's clock input and the band counter's 0.5 fF. Every band runs at the two VCTRL limits, VMID runs in the bands near the targets, and up to eleven bands run in one transient. CTR is at mid-scale unless named.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cover 2.7 / 3.6 / 4.5 GHz (margin) | 6.91 / 6.21 / 6.18 % | 6.76 / 6.42 / 5.40 % | 7.41 / 6.76 / 7.24 % | at least 0 |
| Overlap of adjacent bands (share of the mean of the steps at the two limits) | 171.5 % | 138.9 % | 188.9 % | at least 30 % |
| Reach from VMID, margin (design review R2) | 4.28 / 4.35 / 4.13 % | 2.89 / 2.86 / 2.64 % | 4.72 / 4.92 / 4.90 % | at least 0 |
| Kvco/f over mid-scale and both CTR ends, VCTRL 0.28 and 0.42 V, three targets | 0.494 to 0.579 /V | 0.407 to 0.527 /V | 0.497 to 0.583 /V | at least 0.35 /V (own rows) |
| Largest over smallest of those | 1.17 | 1.30 | 1.17 | at most 1.4 (own row) |
| CTR range at VMID, CTR 0 / CTR 255 | **−19.5 / +18.3 %** | **−17.2 / +14.3 %** | **−20.4 / +19.7 %** | −25 / +25 % (own rows) |
| Largest and smallest CTR step | 0.196 / 0.107 % | 0.180 / 0.093 % | 0.205 / 0.129 % | at most 0.25 %, above 0 (own rows) |
| Drift margin, band picked at one temperature and supply extreme, 2.7 / 3.6 / 4.5 GHz | 15.0 / 13.8 / 12.7 % | 11.4 / 8.7 / 6.85 % | 15.4 / 14.8 / 15.3 % | at least 0 (own rows) |
| Supply pushing at 2.7 / 3.6 / 4.5 GHz, % of f per 10 mV, 5 ns after a 20 mV sag | −0.063 / −0.112 / −0.138 | 0.260 / 0.215 / 0.195 | −0.210 / −0.247 / −0.285 | figure only |
| Frequency bound at 4.5 GHz, VCTRL at VDD from 0.28 V / at VSS from 0.42 V, CTR 0 to 255 | 5.22 to 5.26 / 3.78 to 3.83 GHz | 5.08 to 5.16 / 3.87 to 3.91 GHz | 5.26 to 5.32 / 3.75 to 3.81 GHz | figure only |
| Kvco at the 500 MHz lock point | 272.7 MHz/V | 229.0 MHz/V | 267.1 MHz/V | |
| Bands nearest 300 / 400 / 500 MHz | 20 / 12 / 6 | 12 / 6 / 2 | 31 / 20 / 13 | |
| Span of the 32 bands | 204 to 754 MHz | 156 to 590 MHz | 275 to 956 MHz | 300 to 500 MHz covered |
| Ring block power in the 500 MHz band at VMID | 6.56 mW | 5.23 mW | 8.78 mW | |

The CTR range misses ±25 %: with every step at most 0.25 %, a linear DAC reaches at most −24.2 and +24.1 % of its current, and this one gives part of that up to hold Kvco/f over CTR (doc/notes/ring.md, with the headroom of each way to the range). The drift rows that the range serves are met at every corner. The frequency bound is what a disturbance can do to the cores' clock before LOL: the target times f(VDD)/f(0.28 V) and f(VSS)/f(0.42 V) in the picked band, so CLKOUT can run 13 to 18 % above or 13 to 17 % below its target (design review P4, Q5; the bounds at 2.7 and 3.6 GHz are in the bench log). The pushing is the ring's fast response to a 20 mV sag with its bias on the same supply (design review M4); its slow part is in the bias bench below. The bench now simulates 909, 949 and 821 ns at tt, ss and ff against 1147, 1195 and 1099 before its cut, and with the same figures but Kvco/f at 0.28 V, which rose by up to 1.8 % at ss because 0.24 V no longer carries the ring's start (ring notes).

### Bias bench: CTR changes, settling, release, pump weights and supply steps

From the bias bench (benches/bias/bias.py) of the sign-off run, on schematic transistors, the bias cells alone; ctr_kick and the supply steps run the measured trajectory through the loop model at loop gain 0.8.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTR carries, 0 and 1 and 254 and 255 among them: largest excursion beyond a change's end values | 0.100 % | 0.100 % | 0.095 % | at most 0.25 % (own row) |
| CTR kick: peak phase error of the worst change (CTR 0 to 1), gain 0.8 | 9.2 ps | 8.4 ps | 9.7 ps | at most 50 ps (own row) |
| Starving current's error when the band search starts, worst of power-up and a restart from CTR 78 | 0.0007 % | 0.0013 % | 0.0024 % | at most 0.5 % (own row) |
| VCTRL move from the release to the first FB edge | 0.020 mV | 0.023 mV | 0.052 mV | at most 10 mV (own row) |
| Pump current against code × IREF/4, worst code | 1.37 % | 3.47 % | 0.68 % | at most 5 % (own row) |
| Starving current per 10 mV of supply, 5 ns after the step / settled | +1.08 / +2.23 % | +1.44 / +2.65 % | +0.94 / +2.05 % | figure only |
| Phase error of a 10 mV step, slow part alone | 54.5 ps | 56.5 ps | 52.7 ps | figure only |
| Largest step in the supply range and its slow part's phase error | 35 mV up / down: 193 / 185 ps | 70 mV up: 415 ps | 70 mV down: 359 ps | figure only |
| Largest step whose slow part sets no PERR (window less reset pulse, 44.5 ps / bare window, 98.9 ps) | 8.2 / 18.0 mV | 7.9 / 17.1 mV | 8.4 / 19.0 mV | figure only |

The CTR DAC filters its static part once, on the summed current of its static legs (330 kΩ and 20 pF, 6.6 µs), so a code change reaches the ring as a first-order ramp between the two codes' currents whatever the legs do as they switch. The CTR smoothing fault (the filter capacitor at a hundredth) gave a kick of 116.3 ps at tt in the sign-off run's fault check, which counts it caught. A supply step moves the ring twice (design review P2, Q4): at once through the stages' swing and the unfiltered part of the bias, and again over some 20 µs as the DAC's filter follows the supply part of its static current. The bench prints the phase error of the whole current trajectory too (610 to 1010 ps for 10 mV), which overstates it, because the ring's own swing cancels most of the current's fast change. With the ring bench's fast pushing added to the slow part, the estimate is 68, 190 and 161 ps per 10 mV at tt, ss and ff (design/bias_supply.py, bias notes), so a few millivolts of supply step set PERR. A ring whose fast and settled responses are small and equal is the first step after the specification.

### Logic, window comparator and detector

| Figure | Result | Run, source |
|---|---|---|
| Logic bench: failed checks, cases, listed misses | 0, 52, 0 | `build/venv/bin/python benches/rtl/rtl.py` on 64a9b1a (36.0 CPU-s), real-number models |
| Reset test: outputs unknown after reset | 0 | same run, Icarus |
| Late reference current (P3, Q1): LOCK without a register write, current 38.7 % low until 1 µs / until 2 µs after the first LOCK | 3.40 to 4.29 µs / 10.80 to 11.37 µs after it arrives | same run (logic notes) |
| One REF edge missing / extra while locked (P4): relock, ring excursion | 1.77 µs, +0.94 to −5.54 % / 0.84 µs, +3.60 to −0.74 % | same run |
| C driver against the logic under Verilator: cases, misses | 24, 0 | `make sw-test` on 64a9b1a |
| Flow: violations, worst slack slow / fast Liberty with 5 % derate, area, cells | 0, 49.84 / 20.04 ps (hold), 244.38 µm², 2160 | `benches/flow/flow.py` on 64a9b1a (552.8 CPU-s), stock OpenROAD flow for asap7 |
| Lock time in the logic bench, worst lock case | 4.16 µs (ss, N = 5, target at the band edge); 2.29 to 2.40 µs at slow and cold with PERR clear from the release | logic bench on 64a9b1a, real-number models (doc/notes/logic.md) |
| VCTRL window thresholds at tt | 0.280 and 0.420 V (0.4 and 0.6 of VDD) | vwin bench (benches/vwin/vwin.py) of the sign-off run, schematic transistors |
| Window comparator: random offset (1 sigma, 20 seeds), narrowest window at tt | 11.3 and 7.9 mV, 107.5 mV | same run |
| PERR window at tt | 188.5 ps (150 to 250 ps planned) | window bench (design/pfd_window.py) with the detector held by RSTB, before the sign-off run (doc/notes/pfd.md) |
| PERR window at the crossings | 99 ps at ff and 125 C, above 343 ps at ss and −40 C | same bench with the former detector, on the pending list |

The logic restarts itself after LOCK_TIMEOUT or BAND_FAIL, and when LOCK has stayed low for 8 µs after it was up, keeping the sticky flags, and NSEL takes a written ratio on the restart edge (design review P3, Q1, P5). RSTN reaches the logic through a reset synchroniser on REF. The duty model holds the rebuilt corrector's untrimmed duty and step (logic notes).

### Block benches during design

These were run once from each block's own bench and are recorded in the block's notes, each figure with its command. One-stage mismatch of the ring at ss (design review R6, design/ring_mismatch.py, 20 seeds), with the present bias and CTR DAC: 0.923 and 0.426 ps per stage edge at 109.7 ps (0.93 ps scaled to 500 MHz, against 0.8 ps, on the pending list, which the spacing row does not need) and 0.32 to 0.46 ps per tap (doc/notes/ring.md). Output buffer trim tables at every corner and wire load, the code change while the clock runs and the enable run (design/outbuf_trim.py and design/outbuf_step.sp, doc/notes/outbuf.md). The whole transistor loop over 0.6 µs at tt (`make loop-full` on db87e08, 4082 CPU-s for the transient) stays within 2.85 % of the step of the settling run's phase error at all 59 REF edges, and reads −62.5 ps against −61.3 ps at 580 ns (doc/loop_full.md). The crossings of the specification's ranges are in doc/crossings.md. The trim search at the REF rate on transistors from a stopped clock (`make duty-ref`, 2.7 µs at tt, seed 4501, the trim RTL in the run through d_cosim) applied code +4 and gave 49.70 %, the duty bench's code and duty for that seed, in 8727 CPU-s on fe32367 (duty notes).

The plots in doc/plots were generated from the bench folders of the sign-off run (tuning_*.png by `doc/plots/tuning.py C --run build/signoff/ecpll/spec/ring/C`, lock_tt.png by `doc/plots/make_plots.py --loop build/signoff/ecpll/spec/loop/tt`, phase_noise_tt.png and lock_model_tt.png by `doc/plots/make_model_plots.py --run build/signoff/ecpll/spec/model/tt`). The lock plot is the settling run, with the ring and divider as the fitted phase integrator, and the phase noise is the model's estimate by source.

### CPU time and CI time

| Bench (CPU seconds) | tt | ss | ff | CPU-minutes, share |
|---|---|---|---|---|
| Ring bench: 32 bands at the two limits in grouped runs, VMID near the targets, Kvco levels, VSS and VDD and pushing, CTR ends, DAC sweep, drift runs | 1250 | 1314 | 1598 | 69.4, 110 |
| Loop bench: block runs, pre-run, settling run, one ten-cycle run (step10) | 1989 | 1838 | 2373 | 103.3, 260 |
| Model bench: ring ends and fits, pump, detector, noise (tt) | 475 | 338 | 490 | 21.7, 35 |
| Duty bench, wire 1 and wire 2 | 414, 456 | 383, 425 | 512, 487 | 44.6, 50 |
| Spacing bench, wire 1 and wire 2 | | 377, 369 | | 12.4, 25 |
| Bias bench | 111 | 86 | 138 | 5.6, 10 |
| Window comparator bench | 113 | 85 | 142 | 5.7, 8 |
| Logic bench and reset test (no corner) | 37 | | | 0.6, 2 |
| Flow bench: the stock OpenROAD flow and both corner sessions (no corner) | 550 | | | 9.2, 20 |
| Faults: the pump-leg and CTR-smoothing faults' bias benches at three corners each, the logic fault's logic bench, the flow fault's flow bench | | | | 18.4, 40 |
| Driver test under Verilator (`make sw-test`, before sign-off) | 12 | | | 0.2, not shared out |

These are the cpu_s figures of the clean-clone run of .ci/run on commit 7506dd3 (8 cores, empty HOME, ../shared beside the clone, nothing else running on the machine), summed by ../shared/tools/cpu_budget.py. That run took 45.1 minutes of wall time from set-up to the pending list. Its spec check took 39.7 minutes and passed 46 of 48 items, the other two being ctr_range_lo and ctr_range_hi on the pending list, and its faults check took 4.7 minutes and caught all four planted faults, so it ended SIGNOFF OPEN with exit code 0. The unit tests (542) and the driver test (24 cases) passed before it. The spec check used 272.5 CPU-minutes against its 520 and CI 290.9 against 560, with every bench inside its share. The driver-test figure is the time of `make sw-test` in the working tree. Each bench took 10 to 20 % less CPU than in the clean-clone run of f8952f9, where the duty bench took 52.4 CPU-minutes against its share of 50, although no bench, deck or cell changed between the two (the logic, the flow script's fallback for FLOW_HOME and documents did).

The machine that runs CI has given very different figures for the same work. The clean-clone run of 00348f3, with the decks before the cuts, took 80.1 minutes and 609.2 CPU-minutes, while the ring bench of that commit's decks, run alone at tt on 44efd8a, took 1546 CPU-s against 3824 in that run (ring notes). The cause is not known. At the 2.5 times of that run, the spec check of 7506dd3 would take about 680 CPU-minutes, past its 520, and CI about 113 minutes, past the 90 planned though inside the hard limit of 120, so the shares hold on this run's figure and not on the slower one (pending list, ci_cost). The cuts that remain in the ring bench change a figure's meaning (ring notes).

### Release

`signoff run --release` was tried once on commit 1241603, in a clone with ../shared beside it and build/venv/bin first on PATH (19:40 to 20:34 on a machine shared with other runs). It ended SIGNOFF FAIL. Its faults check caught all four planted faults. Its spec check passed 46 of 51 items, and the five that failed were ctr_range_lo and ctr_range_hi, which a release does not let stand on the pending list until the locked limits mark them out of reach, and the three flow rows, whose pending rows had nothing failing under them any more and have since been removed. A try before it, on 55ccb47, started `signoff run` by hand without the venv on PATH, so every bench that imports scipy failed, and it says nothing about the design.

So what stands between the project and a release is, first, the CTR range (−17.2 to −20.4 % and +14.3 to +19.7 % against ±25 %), whose four recorded attempts and analysis (pending list, ring notes) can take it to out_of_reach at a review, and then the project's own items on the pending list: the ring's falling stage edge mismatch against its 0.8 ps budget, the leak that some trim codes need at ff, the pump's UP/DN mismatch, the PERR window at the crossings, the spread of Kvco/f and loop gain over the corners and crossings together, the trim codes that the ring's own edges take (not measured), and the CI cost on the slower figure of this machine. None of these is a row of the specification, and each is stated with its best figure on the pending list.

## Getting started

Two commands do all the set-up on a fresh machine (they build a Python environment in build/venv and the netlists from the xschem schematics):

| Command | What it does |
|---|---|
| `make demo` | the main job: the closed loop at the typical corner (block runs, the settling run and the ten-cycle transistor run, each shown as it starts and ends with its CPU time), printing its figures and then a few plain lines (locked or not, band, phase error, power, each with its run), and writing the lock transient to build/demo/lock_tt.png |
| `make test` | the unit tests of the measurement scripts, the C driver test under Verilator (`make sw-test`), then `signoff run -j 9 signoff/ecpll.toml` |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45 with OSDI, xschem, Icarus Verilog, Verilator 5, gcc and g++, Yosys and the OpenROAD flow scripts for ASAP7 (in $FLOW_HOME), GNU make and Python 3.11. The benches run under `python3`, so a `signoff run` started by hand needs build/venv/bin first on PATH, as the Makefile sets it; a first try of `signoff run --release` without it failed every bench that imports scipy. The last line of `signoff run` gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends with `SIGNOFF OPEN`, and every open row is listed with its reason in signoff/pending, which CI prints.

Other targets: `make netlists` (xschem to SPICE), `make unit` (tests only), `make rtl` (the logic bench and the reset test), `make sw-test` (the C driver against the logic and the real-number models under Verilator), `make flow` (the stock OpenROAD flow on the logic, doc/notes/flow.md), `make plots` (the plots in doc/plots from runs in build/runs), `make loop-full` (the whole transistor loop over 0.6 µs at tt, outside CI, doc/loop_full.md), `make duty-ref` (the trim search at the REF rate on transistors from a stopped clock at tt, outside CI, doc/notes/duty.md).

The datasheet for users of the IP is doc/datasheet.md, and the crossings of the specification's ranges are in doc/crossings.md.

## Ports

The analog top is blocks/ecpll_analog.sp and the logic is rtl/ecpll_logic.sv. They are simulated apart: the logic bench closes the loops around real-number models (rnm/), and the loop benches drive the analog top's codes from the register block's reset values.

| Port of the analog top | Direction | Function |
|---|---|---|
| REF | in | 100 MHz reference |
| RSTB | in | divider reset, which also holds the detector in reset; the logic raises it on the ring clock so that the first FB edge follows the next REF edge |
| IREF | in | 10 µA bias current from the SoC reference |
| BAND[4:0], NSEL[1:0], ICP[4:0] | in | ring band, feedback ratio (0, 1, 2 for 3, 4, 5), pump current in IREF/4 steps |
| TRIM[5:0], CHOP, CLKEN | in | duty trim (TRIM5 sign), detector chop, clock enable |
| CTR[7:0] | in | ring centring code, mid-scale 128; the DAC's legs switch at logic speed and one 6.6 µs low-pass on the static legs' summed current makes each change a ramp |
| PRESET, PRESETB | in | tie VCTRL and the filter capacitor to VMID, and bypass the ring's bias filters so the bias settles before the band search |
| CLKOUT | out | core clock into 50 fF |
| FB, CKR, PERR, DHI | out | divider output, ring clock for the band counter, phase-error flag, duty decision |
| VHI, VLO | out | VCTRL above 0.6 VDD and below 0.4 VDD, sampled on the REF rising edge (window comparator) |
| VCTRL | out | loop filter node, for probing only |
| VDDA, VDDR, VDDD, VDDC, VDDO, VSS | supply | 0.7 V ±5 %, split by block so that benches read power by block; one net in the product |

The window comparator (blocks/vwin.sp) sits in the analog top on VCTRL and the detector's supply. The CTR centring DAC is part of the ring's bias (blocks/ring.sp, cells ring_ctrleg, ring_ctrdec and ring_ctrdac). It scales the starving current by (320 + CTR)/448, beside a resistor part that CTR does not scale. Its static part reaches the master through one 6.6 µs low-pass on its summed current, so a code change arrives as a first-order ramp, and its fine part (the VCTRL path) is scaled at once through steered legs, so Kvco/f does not move with CTR and the VCTRL path has no slow pole. Its upper two bits are thermometer-coded (doc/notes/ring.md).

| Port of the logic | Direction | Function |
|---|---|---|
| REF, RSTN | in | reference clock, asynchronous reset (active low) |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register writes, synchronous to REF |
| REG_RDATA[7:0] | out | register reads |
| LOCK, LOL, READY | out | lock, loss of lock (sticky, set again after a clear while a cause holds), clock trimmed and ready |
| CKR, PERR, DHI, VHI, VLO | in | from the analog top |
| BAND[4:0], CTR[7:0], NSEL[1:0], ICP[4:0], TRIM[5:0], PRESET, PRESETB, CHOP, CLKEN, RSTB | out | to the analog top |

## Registers

| Address | Name | Access | Bits | Reset | Legal writes |
|---|---|---|---|---|---|
| 0x0 | RATIO | read, write | [1:0] NSEL: 0, 1, 2 for N = 3, 4, 5 | 2 (N = 5) | 0 to 2; every legal write restarts the whole sequence |
| 0x1 | ICP_N3 | read, write | [4:0] pump code at N = 3, Icp = code × IREF/4 | 12 | 1 to 31 |
| 0x2 | ICP_N4 | read, write | [4:0] pump code at N = 4 | 12 | 1 to 31 |
| 0x3 | ICP_N5 | read, write | [4:0] pump code at N = 5 | 12 | 1 to 31 |
| 0x4 | STATUS | read, write 1 to clear | [0] LOCK, [1] LOL, [2] READY, [3] BAND_FAIL, [4] LOCK_TIMEOUT, [5] TRIM_FAIL, [6] BAD_WRITE | 0 | only bits 1 and 6 may be set |
| 0x5 | BAND | read | [4:0] band in use | 16 | none |
| 0x6 | CTR | read | [7:0] centring code | 128 | none |
| 0x7 | TRIM | read | [5:0] trim code on the pins | 0x20 (code 0) | none |
| 0x8 to 0xF | | | read as 0 | | none |

A write to a missing address, a read-only register or an out-of-range value changes nothing and sets BAD_WRITE. A write of 1 to LOL clears it only once no loss condition holds. The loss conditions (PERR in four cycles, a count window off by more than 2, REF stopped for 64 ring cycles) are armed at the first LOCK after a reset or a ratio write and stay armed until the next restart, so acquisition never sets LOL; before that first LOCK only LOCK_TIMEOUT acts. A REF stop drops LOCK and READY from the ring-clock side, and the loop relocks when REF returns. CTR held at an end with VCTRL outside the window sets LOL once and leaves LOCK and READY up. The sequence and its timing are in doc/notes/logic.md.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols (cells/asap7) |
| blocks/ | hand-written SPICE of the blocks above the leaf cells, and the analog top |
| benches/ | one folder for each sign-off bench with its command and decks (ring, loop, model, bias, vwin, rtl, duty, spacing), and lib/ with the measurement code, deck helpers and stimuli that they share |
| design/ | block design runs that sign-off does not run (mismatch, sensitivity and trial decks), devrun.py to run one deck at one corner and devmeasure.py to read it |
| model/ | the Python loop model, lock sequence and noise budget, and the register block's reset codes |
| rtl/ | the logic in SystemVerilog |
| rnm/ | real-number SystemVerilog models of the ring, pump and filter, detector, divider, window comparator and duty detector |
| tb/ | the self-checking logic bench and the reset test |
| flow/ | the OpenROAD flow configuration, SDC and script for the logic |
| sw/ | the C bring-up driver for the registers, and its Verilator test (sw/test) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with cases/ and faults/ |
| doc/ | datasheet, design review table, design notes by block, crossings, plots |
