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

Every figure below names the run that made it and whether it comes from schematic transistors (ASAP7 models, ideal R and C, stated wire loads), the loop model (model/, with its parameters from transistor block runs at the same corner) or the real-number models of the logic bench. "The sign-off run" is the clean-clone run of .ci/run on commit 0bfb18a described under "CPU time and CI time", and its figures are read from that run's bench logs.

### Closed loop at 4.5 GHz (N = 5), loop bench

From the loop bench (benches/loop/loop.py) of the sign-off run, on schematic transistors. The settling run has transistor PFD, pump, filter and bias, with the ring and divider as a phase integrator fitted to block runs at the same corner. The short runs hold seven REF cycles with every analog block on transistors, the ring with its CTR DAC at mid-scale. The pump code is the register block's (12) at every corner. Sign-off judged lock_typical, lock_corners, model_agreement and power met at every corner of their rows.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked (settling run locked, 5 ring cycles per REF cycle, correction of the right sign) | 1 | 1 | 1 | at least 1 |
| Settling run: worst phase error over the last 20 REF cycles, from 1 ns | 32.3 ps | 40.1 ps | 22.1 ps | under 50 ps |
| Short runs: mean VCTRL and last feedback edge, stepped run less the other | −21.2 mV, +850 ps | −22.1 mV, +733 ps | −21.5 mV, +859 ps | negative, positive |
| Model against transistors, worst of the settling run and the short-run difference | 14.5 % | 12.1 % | 15.0 % | at most 20 % |
| Supply power at 4.5 GHz, run without the step | 6.98 mW | 5.57 mW | 9.48 mW | at most 12 mW at tt |
| Band, lock VCTRL, Kvco at lock (ring rate) | 6, 0.319 V, 270.5 MHz/V | 2, 0.393 V, 228.9 MHz/V | 13, 0.371 V, 267.1 MHz/V | |

Power by block at tt: ring with its bias, CTR DAC, banks and taps 6.45 mW, output buffer with the 50 fF load 0.31 mW, bias, detector and pump 0.17 mW, combiner 0.055 mW, divider 0.001 mW. The ring's part rose by 0.62 mW over the per-bit DAC (5.83 mW in the clean-clone run of e7be30b), about the 0.66 mW of the static DAC's summing diode and DUMP branch (ring notes).

### Loop model, model bench

From the model bench (benches/model/model_bench.py) of the sign-off run, with the self-cascode pump and the CTR DAC with one filter on its static part. The figures come from the loop model, with Kvco, Icp and its spread, the detector's reset pulse and the noise sources taken from transistor block runs at the corner. Jitter is an estimate from simulated sensitivities and device noise from .noise, because ngspice devices are silent in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, lowest and highest over ratios | 3.54 / 5.41 MHz | 3.11 / 4.79 MHz | 3.48 / 5.61 MHz | 2.5 to 6 MHz |
| Peaking, worst | 1.00 dB | 0.92 dB | 1.23 dB | at most 1.5 dB |
| Reset to LOCK, worst ratio and release | 3.66 µs | 4.57 µs | 3.13 µs | at most 5 µs |
| Loop gain against nominal, code 12, Icp ±3 sigma | 0.91 to 1.30 | 0.80 to 1.16 | 0.90 to 1.35 | 0.8 to 1.25 planned |
| Integrated jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | 3.68 ps | | | at most 5 ps at tt (stretch 4 ps) |
| UP/DN mismatch (1 sigma), static phase offset (3 sigma), reference spur | 5.82 %, 14.5 ps, −87.9 dBc | 4.56 %, 15.9 ps, −88.0 dBc | 7.20 %, 13.3 ps, −88.6 dBc | |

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

The bias term is the largest. The supply figures are the ring's response within a few nanoseconds, with the DAC's static part held by its 6.6 µs filter (model and ring notes).

### Ring bench, every band at VCTRL 0.20 and 0.50 V, VMID near the targets, the CTR ends and the drift

From the ring bench (benches/ring/ring.py) of the sign-off run, on schematic transistors, with each tap loaded by the combiner's measured input and every second buffer by a copy of the divider's clock input and the band counter's 0.5 fF. Every band runs at the two VCTRL limits, VMID runs in the bands near the targets, and up to eight bands run in one transient. CTR is at mid-scale unless named.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cover 2.7 / 3.6 / 4.5 GHz (margin) | 6.91 / 6.21 / 6.17 % | 6.76 / 6.42 / 5.40 % | 7.41 / 6.76 / 7.24 % | at least 0 |
| Overlap of adjacent bands (share of the mean of the steps at the two limits) | 171.2 % | 138.9 % | 189.0 % | at least 30 % |
| Reach from VMID, margin (design review R2) | 4.28 / 4.35 / 4.14 % | 2.90 / 2.86 / 2.65 % | 4.72 / 4.93 / 4.90 % | at least 0 |
| Kvco/f over mid-scale and both CTR ends, VCTRL 0.28 and 0.42 V, three targets | 0.493 to 0.573 /V | 0.406 to 0.520 /V | 0.497 to 0.580 /V | at least 0.35 /V (own rows) |
| Largest over smallest of those | 1.16 | 1.28 | 1.17 | at most 1.4 (own row) |
| CTR range at VMID, CTR 0 / CTR 255 | **−19.5 / +18.3 %** | **−17.2 / +14.3 %** | **−20.4 / +19.7 %** | −25 / +25 % (own rows) |
| Largest and smallest CTR step | 0.196 / 0.107 % | 0.180 / 0.093 % | 0.205 / 0.129 % | at most 0.25 %, above 0 (own rows) |
| Drift margin, band picked at one temperature and supply extreme, 2.7 / 3.6 / 4.5 GHz | 15.0 / 13.8 / 12.6 % | 11.3 / 8.7 / 6.8 % | 15.4 / 14.7 / 15.2 % | at least 0 (own rows) |
| Supply pushing at 2.7 / 3.6 / 4.5 GHz, % of f per 10 mV, 5 ns after a 20 mV sag | −0.066 / −0.085 / −0.118 | 0.258 / 0.245 / 0.215 | −0.206 / −0.245 / −0.275 | figure only |
| Kvco at the 500 MHz lock point | 272.4 MHz/V | 229.0 MHz/V | 267.1 MHz/V | |
| Bands nearest 300 / 400 / 500 MHz | 20 / 12 / 6 | 12 / 6 / 2 | 31 / 20 / 13 | |
| Span of the 32 bands | 204 to 754 MHz | 156 to 590 MHz | 275 to 956 MHz | 300 to 500 MHz covered |
| Ring block power in the 500 MHz band at VMID | 6.56 mW | 5.23 mW | 8.78 mW | |

The CTR range misses ±25 %: with every step at most 0.25 %, a linear DAC reaches at most −24.2 and +24.1 % of its current, and this one gives part of that up to hold Kvco/f over CTR (doc/notes/ring.md, with the headroom of each way to the range). At ss the static legs and the static copy lose some of their current at the ends, so the range there is a point or two smaller than with the per-bit DAC (−18.2 / +16.0 % in the clean-clone run of e7be30b). The drift rows that the range serves are met at every corner. The pushing is the ring's fast response to a 20 mV sag with its bias on the same supply (design review M4). Through a fast sag the DAC's filter holds its static part, most of the current, so the pushing is smaller than with the per-bit DAC (0.590 / 0.574 / 0.542 % per 10 mV at tt in the run of e7be30b) and at tt and ff of the other sign, because the ring's smaller swing then speeds it more than its current slows it (ring notes). It is stated here and is not reduced further.

### Bias bench: CTR changes, settling, release and pump weights

From the bias bench (benches/bias/bias.py) of the sign-off run, on schematic transistors, the bias cells alone; ctr_kick runs the measured trajectory through the loop model at loop gain 0.8.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTR carries: largest excursion beyond a change's end values | 0.100 % | 0.100 % | 0.095 % | at most 0.25 % (own row) |
| CTR kick: peak phase error of the worst change, gain 0.8 | 8.9 ps | 8.1 ps | 9.4 ps | at most 50 ps (own row) |
| Starving current's error when the band search starts, worst of power-up and a restart from CTR 78 | 0.0007 % | 0.0013 % | 0.0024 % | at most 0.5 % (own row) |
| VCTRL move from the release to the first FB edge | 0.020 mV | 0.023 mV | 0.052 mV | at most 10 mV (own row) |
| Pump current against code × IREF/4, worst code | 1.37 % | 3.47 % | 0.68 % | at most 5 % (own row) |

The CTR DAC filters its static part once, on the summed current of its static legs (330 kΩ and 20 pF, 6.6 µs), so a code change reaches the ring as a first-order ramp between the two codes' currents whatever the legs do as they switch, and it scales the fine part at once through legs whose PMOS and NMOS halves share one tail and one steering pair. The worst carry excursion is the short bump at the steering pairs' crossing (128 to 127 at tt and ss). The DAC with per-bit gate filters gave 8.05 %, 7.61 % and 9.01 % and 1359, 1136 and 1729 ps (clean-clone run of e7be30b), and a split-master DAC tried in design runs kicked the lines by up to 3.9 % (ring notes, design review M1). The CTR smoothing fault (the filter capacitor at a hundredth) gave kicks of 112.6, 104.3 and 114.1 ps at tt, ss and ff in the sign-off run's fault check, which counts it caught. The pump's error at the lowest codes came from its 1:1 source mirror, whose diode and output sat at different drain voltages; the source, reference and replica devices are now self-cascode pairs, sized up for a smaller random spread (doc/notes/cpump.md).

### Logic, window comparator and detector

| Figure | Result | Run, source |
|---|---|---|
| Logic bench: failed checks, cases, listed misses | 0, 33, 0 | rtl bench (benches/rtl/rtl.py) of the sign-off run, real-number models |
| Reset test: outputs unknown after reset | 0 | same run, Icarus |
| Lock time in the logic bench, worst lock case | 4.20 µs (ss, N = 5, target at the band edge) | `make rtl` before the sign-off run, real-number models (doc/notes/logic.md) |
| VCTRL window thresholds at tt | 0.280 and 0.420 V (0.4 and 0.6 of VDD) | vwin bench (benches/vwin/vwin.py) of the sign-off run, schematic transistors |
| Window comparator: random offset (1 sigma, 20 seeds), narrowest window at tt | 11.3 and 7.9 mV, 107.5 mV | same run |
| PERR window at tt | 188.5 ps (150 to 250 ps planned) | window bench (design/pfd_window.py) with the detector held by RSTB, before the sign-off run (doc/notes/pfd.md) |
| PERR window at the crossings | 99 ps at ff and 125 C, above 343 ps at ss and −40 C | same bench with the former detector, on the pending list |

### Block benches during design

These were run once from each block's own bench and are recorded in the block's notes, each figure with its command. One-stage mismatch of the ring at ss (design review R6, design/ring_mismatch.py, 20 seeds), with the present bias and CTR DAC: 0.923 and 0.426 ps per stage edge at 109.7 ps (0.93 ps scaled to 500 MHz, against 0.8 ps, on the pending list) and 0.32 to 0.46 ps per tap (doc/notes/ring.md). Combiner path mismatch at ss (design/combiner_mc.sp through design/devmeasure.py, 5 seeds): 0.34 ps. The whole transistor loop over 4 µs (`make loop-full`) reached 96.7 ns with the first ring before it was stopped (doc/loop_full.md), and it has not been run with the reworked ring.

The plots in doc/plots were generated from the bench folders of the sign-off run (tuning_*.png by `doc/plots/tuning.py C --run build/signoff/ecpll/spec/ring/C`, lock_tt.png by `doc/plots/make_plots.py --loop build/signoff/ecpll/spec/loop/tt`, phase_noise_tt.png and lock_model_tt.png by `doc/plots/make_model_plots.py --run build/signoff/ecpll/spec/model/tt`). The lock plot is the settling run, with the ring and divider as the fitted phase integrator, and the phase noise is the model's estimate by source.

### CPU time and CI time

| Bench (CPU seconds) | tt | ss | ff | CPU-minutes, share |
|---|---|---|---|---|
| Ring bench: 32 bands at the two limits in grouped runs, VMID near the targets, Kvco levels and pushing, CTR ends, DAC sweep, drift runs | 3824 | 3987 | 5103 | 215.2, 110 |
| Loop bench: block runs, pre-run, settling run, two seven-cycle runs | 5450 | 5200 | 6872 | 292.0, 200 |
| Model bench: ring ends and fits, pump, detector, noise (tt) | 1170 | 882 | 1219 | 54.5, 35 |
| Bias bench | 196 | 176 | 340 | 11.9, 10 |
| Window comparator bench | 268 | 222 | 377 | 14.4, 8 |
| Logic bench and reset test (no corner) | 80 | | | 1.3, 2 |
| Faults: the pump-leg and CTR-smoothing faults' bias benches at three corners each, the logic fault's logic bench | 413 | 290 | 519 | 19.7, 70 |

These are the cpu_s figures of the clean-clone run of .ci/run on commit 00348f3 (8 cores, empty HOME, ../shared beside the clone, nothing else running on the machine), summed by ../shared/tools/cpu_budget.py; the faults' row sums the faults' benches at each corner, the logic fault's 80 s under tt. That run took 80.1 minutes of wall time (4807 s). Its spec check took 76.0 minutes and passed 39 of 48 items, every other item being on the pending list, and its faults check took 3.2 minutes and caught all three planted faults, so it ended SIGNOFF OPEN. The spec check used 589.5 CPU-minutes against the plan's 480, and CI 609.2 in all against 550. Its decks are those of the run of 0bfb18a; it differs only in the model bench's priority and time-out (model notes). The figures quoted from the run of 0bfb18a in this README (jitter, power, model error, Kvco/f, CTR step and range, drift, the bias bench rows) were compared with its table and are the same at the precision quoted; the other rows were not compared, since the folder of that run was not kept. Yet every bench took more CPU: the ring 1.21 times, the loop 1.26, the model 1.25, the bias 1.38 and the window bench 1.41 times that run's, and the loop's block fits 164 to 172 CPU-s at tt against 87 to 111. So the machine ran slower in this run, and the run of 0bfb18a (64.7 minutes, 492.6 CPU-minutes, spec check 471.8) is the nearer measure of the benches' cost. In both, the ring, loop, model and window benches are over their shares, so the 115 CPU-minutes that the plan keeps for the duty, spacing and flow benches are not free (pending list, ci_cost).

Sign-off ran nine bench corners at a time (`-j 9` in `make test`). The model benches, now at normal priority, ended 10 to 16 minutes after the start of CI; the window and bias benches, which start as they end, after 14 to 21 minutes; the ff loop bench, whose seven-cycle runs take their own processes at normal priority, after 48 minutes; the tt and ss loop benches, at nice 10, after 75 and 74 minutes; and the ring benches after 67, 68 and 76 minutes. In the run of 0bfb18a, with the model bench at nice 10, the model benches ended after 24 to 38 minutes and the last bench after 61.

| Change since the clean-clone run of e7be30b (75.4 minutes, 542 CPU-minutes) | Where it shows |
|---|---|
| The band table at the two VCTRL limits, VMID only in the bands near the targets, as the plan's ring bench | ring bench 177.5 CPU-minutes against 213, with the steered CTR DAC's larger bias netlist in every run (ring notes) |
| The CTR DAC with one filter on its static part and steered fine legs of one tail each, in place of the per-bit filters | ctr_glitch and ctr_kick met at every corner; about 9 % more CPU a time point in a ring band run (ring notes) |
| The CTR-smoothing fault on the bias bench | 7.9 CPU-minutes in the faults check |

The load moves CPU seconds by up to a quarter from run to run, so a cut is judged from runs made side by side or from the simulated time and step. The ring's runs are bound by their edges: a ring band run at ff wrote 6403 points in 12 ns at a 10 ps limit with chgtol and 6106 at 2 ps, so a larger limit saves nothing there (simulator notes). The ring bench at tt now simulates 1147 ns against 1278 ns in the run of e7be30b.

## Getting started

Two commands do all the set-up on a fresh machine (they build a Python environment in build/venv and the netlists from the xschem schematics):

| Command | What it does |
|---|---|
| `make demo` | the main job: the closed loop at the typical corner (block runs, the settling run and the two ten-cycle transistor runs, each shown as it starts and ends with its CPU time), printing its figures |
| `make test` | the unit tests of the measurement scripts, then `signoff run -j 9 signoff/ecpll.toml` |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45 with OSDI, xschem, Icarus Verilog, GNU make and Python 3.11. The last line of `signoff run` gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends with `SIGNOFF OPEN`, and every open row is listed with its reason in signoff/pending, which CI prints.

Other targets: `make netlists` (xschem to SPICE), `make unit` (tests only), `make rtl` (the logic bench and the reset test), `make plots` (the plots in doc/plots from runs in build/runs), `make loop-full` (the whole transistor loop at tt, outside CI, see doc/loop_full.md).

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
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with cases/ and faults/ |
| doc/ | design review table, design notes by block, plots |
