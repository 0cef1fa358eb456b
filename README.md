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

Every figure below names the run that made it and whether it comes from schematic transistors (ASAP7 models, ideal R and C, stated wire loads), the loop model (model/, with its parameters from transistor block runs at the same corner) or the real-number models of the logic bench. "The sign-off run" is the clean-clone run of .ci/run on commit e7be30b described under "CPU time and CI time", and its figures are read from that run's bench logs.

### Closed loop at 4.5 GHz (N = 5), loop bench

From the loop bench (benches/loop.py) of the sign-off run, on schematic transistors. The settling run has transistor PFD, pump, filter and bias, with the ring and divider as a phase integrator fitted to block runs at the same corner. The short runs hold seven REF cycles with every analog block on transistors, the ring with its CTR DAC at mid-scale. The pump code is the register block's (12) at every corner. Sign-off judged lock_typical, lock_corners, model_agreement and power met at every corner of their rows.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked (settling run locked, 5 ring cycles per REF cycle, correction of the right sign) | 1 | 1 | 1 | at least 1 |
| Settling run: worst phase error over the last 20 REF cycles, from 1 ns | 32.6 ps | 44.8 ps | 22.8 ps | under 50 ps |
| Short runs: mean VCTRL and last feedback edge, stepped run less the other | −21.6 mV, +849 ps | −22.0 mV, +748 ps | −21.4 mV, +878 ps | negative, positive |
| Model against transistors, worst of the settling run and the short-run difference | 15.2 % | 14.7 % | 15.9 % | at most 20 % |
| Supply power at 4.5 GHz, run without the step | 6.36 mW | 4.82 mW | 8.40 mW | at most 12 mW at tt |
| Band, lock VCTRL, Kvco at lock (ring rate) | 6, 0.340 V, 260.1 MHz/V | 1, 0.300 V, 221.6 MHz/V | 12, 0.331 V, 268.5 MHz/V | |

Power by block at tt: ring with its bias, CTR DAC, banks and taps 5.83 mW, output buffer with the 50 fF load 0.31 mW, bias, detector and pump 0.17 mW, combiner 0.056 mW, divider 0.001 mW.

### Loop model, model bench

From the model bench (benches/model_bench.py) of the sign-off run, with the self-cascode pump and the per-bit CTR DAC. Runs of each corner before it (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/model_bench.py`) gave the same figures to the digits below. The figures come from the loop model, with Kvco, Icp and its spread, the detector's reset pulse and the noise sources taken from transistor block runs at the corner. Jitter is an estimate from simulated sensitivities and device noise from .noise, because ngspice devices are silent in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, lowest and highest over ratios | 3.50 / 5.18 MHz | 2.89 / 4.52 MHz | 3.30 / 5.68 MHz | 2.5 to 6 MHz |
| Peaking, worst | 1.01 dB | 0.96 dB | 1.27 dB | at most 1.5 dB |
| Reset to LOCK, worst ratio and release | 3.66 µs | 4.61 µs | 3.14 µs | at most 5 µs |
| Loop gain against nominal, code 12, Icp ±3 sigma | 0.90 to 1.25 | 0.75 to 1.10 | 0.86 to 1.37 | 0.8 to 1.25 planned |
| Integrated jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | 3.81 ps (pump part 0.44 ps) | | | at most 5 ps at tt (stretch 4 ps) |
| UP/DN mismatch (1 sigma), static phase offset (3 sigma), reference spur | 5.83 %, 14.5 ps, −88.3 dBc | 4.56 %, 15.9 ps, −88.7 dBc | 7.19 %, 13.3 ps, −88.7 dBc | |

The model bench now checks the operating point of each cycle point of its stage noise deck and reruns a false one 0.1 mV higher: in the sign-off run of af509eb two such points gave a ring term of 1141.6 ps, and the rerun with the check gave 3.68 ps in all (model notes).

### Ring bench, every band at VCTRL 0.20, 0.35 and 0.50 V, the CTR ends and the drift

These figures are from the ring bench of the sign-off run, with the per-bit CTR DAC, and equal those of the clean-clone run of 8608d07 but for the smallest CTR step at tt (0.1229 against 0.1227 %) and the largest (0.1994 against 0.1996 %), which moved with the DAC sweep's iteration limit. The steered DAC kept off main gave, in a ring bench run at ss stopped before its drift runs, cover 6.77 / 6.42 / 5.40 %, reach 2.91 / 2.89 / 2.66 %, Kvco/f 0.407 to 0.523 /V (ratio 1.285), CTR range −17.2 / +14.3 %, largest CTR step 0.202 % and pushing 0.265 / 0.252 / 0.213 % per 10 mV (figures computed from that run's log with the bench's own functions).

From the ring bench (benches/ring.py) of the sign-off run, on schematic transistors, with each tap loaded by the combiner's measured input and every second buffer by a copy of the divider's clock input and the band counter's 0.5 fF. Up to eight bands run in one transient. CTR is at mid-scale unless named.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cover 2.7 / 3.6 / 4.5 GHz (margin) | 6.79 / 6.94 / 6.90 % | 6.42 / 4.89 / 3.93 % | 7.61 / 7.62 / 6.62 % | at least 0 |
| Overlap of adjacent bands (share of a step) | 170.9 % | 132.3 % | 194.7 % | at least 30 % |
| Reach from VMID, margin (design review R2) | 4.18 / 4.25 / 4.07 % | 2.67 / 2.63 / 2.42 % | 4.75 / 4.93 / 4.87 % | at least 0 |
| Kvco/f over mid-scale and both CTR ends, VCTRL 0.28 and 0.42 V, three targets | 0.486 to 0.574 /V | 0.414 to 0.503 /V | 0.500 to 0.589 /V | at least 0.35 /V (own rows) |
| Largest over smallest of those | 1.18 | 1.22 | 1.18 | at most 1.4 (own row) |
| CTR range at VMID, CTR 0 / CTR 255 | **−19.9 / +18.7 %** | **−18.2 / +16.0 %** | **−20.6 / +19.6 %** | −25 / +25 % (own rows) |
| Largest and smallest CTR step | 0.199 / 0.123 % | 0.186 / 0.108 % | 0.207 / 0.129 % | at most 0.25 %, above 0 (own rows) |
| Drift margin, band picked at one temperature and supply extreme, 2.7 / 3.6 / 4.5 GHz | 13.6 / 12.4 / 11.3 % | 11.6 / 9.0 / 7.1 % | 15.2 / 15.4 / 16.6 % | at least 0 (own rows) |
| Supply pushing at 2.7 / 3.6 / 4.5 GHz, % of f per 10 mV | 0.590 / 0.574 / 0.542 | 0.816 / 0.803 / 0.753 | 0.480 / 0.447 / 0.417 | figure only |
| Kvco at the 500 MHz lock point | 266.2 MHz/V | 216.5 MHz/V | 274.6 MHz/V | |
| Bands nearest 300 / 400 / 500 MHz | 19 / 11 / 6 | 12 / 6 / 2 | 30 / 19 / 12 | |
| Span of the 32 bands | 203 to 747 MHz | 155 to 582 MHz | 271 to 946 MHz | 300 to 500 MHz covered |
| Ring block power in the 500 MHz band at VMID | 5.89 mW | 4.70 mW | 7.87 mW | |

The CTR range misses ±25 %: with every step at most 0.25 %, a linear DAC reaches at most −24.2 and +24.1 % of its current, and this one gives part of that up to hold Kvco/f over CTR (doc/notes/ring.md, with the headroom of each way to the range). The drift rows that the range serves are met at every corner. The pushing is the ring's fast response to a 20 mV sag with its bias on the same supply (design review M4); it is stated here and is not reduced.

### Bias bench: CTR changes, settling, release and pump weights

From the bias bench (benches/bias.py) of the sign-off run, on schematic transistors, the bias cells alone; ctr_kick runs the measured trajectory through the loop model at loop gain 0.8.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTR carries: largest excursion beyond a change's end values | **8.05 %** | **7.61 %** | **9.01 %** | at most 0.25 % (own row) |
| CTR kick: peak phase error of the worst change, gain 0.8 | **1359 ps** | **1136 ps** | **1729 ps** | at most 50 ps (own row) |
| Starving current's error when the band search starts, worst of power-up and a restart from CTR 78 | 0.0017 % | 0.019 % | 0.0025 % | at most 0.5 % (own row) |
| VCTRL move from the release to the first FB edge | 0.021 mV | 0.023 mV | 0.052 mV | at most 10 mV (own row) |
| Pump current against code × IREF/4, worst code | 1.37 % | 3.47 % | 0.68 % | at most 5 % (own row) |

The carry excursion is that of the per-bit gate filters (design review M1). A DAC that filters the static part once on its summed current and scales the fine part at once through steered legs meets both CTR rows at every corner (0.133, 0.140 and 0.100 %; 9.0, 8.1 and 9.4 ps in the clean-clone sign-off run of af509eb), but its larger bias netlist made CI too long, so it is kept off main (ring notes on branch ctrdac, pending list). The same DAC with each leg's two fine halves in one tail on one steering pair (branch daccost) gave 0.100, 0.100 and 0.095 % and 8.9, 8.1 and 9.5 ps in bias bench runs of each corner, at about 9 % more CPU than the per-bit DAC in a ring band run; the ring bench at ss and ff, the model and loop benches and sign-off have not been run with it. The pump's error at the lowest codes came from its 1:1 source mirror, whose diode and output sat at different drain voltages; the source, reference and replica devices are now self-cascode pairs, sized up for a smaller random spread (doc/notes/cpump.md).

### Logic, window comparator and detector

| Figure | Result | Run, source |
|---|---|---|
| Logic bench: failed checks, cases, listed misses | 0, 33, 0 | rtl bench (benches/rtl.py) of the sign-off run, real-number models |
| Reset test: outputs unknown after reset | 0 | same run, Icarus |
| Lock time in the logic bench, worst lock case | 4.20 µs (ss, N = 5, target at the band edge) | `make rtl` before the sign-off run, real-number models (doc/notes/logic.md) |
| VCTRL window thresholds at tt | 0.280 and 0.420 V (0.4 and 0.6 of VDD) | vwin bench (benches/vwin.py) of the sign-off run, schematic transistors |
| Window comparator: random offset (1 sigma, 20 seeds), narrowest window at tt | 11.3 and 7.9 mV, 107.5 mV | same run |
| PERR window at tt | 188.5 ps (150 to 250 ps planned) | window bench (benches/pfd_window.py) with the detector held by RSTB, before the sign-off run (doc/notes/pfd.md) |
| PERR window at the crossings | 99 ps at ff and 125 C, above 343 ps at ss and −40 C | same bench with the former detector, on the pending list |

### Block benches during design

These were run once from each block's own bench and are recorded in the block's notes, each figure with its command. One-stage mismatch of the ring at ss (design review R6, benches/ring_mismatch.py, 20 seeds), with the CTR DAC at the former bias current: 0.864 and 0.412 ps per stage edge at 107.3 ps (0.89 ps scaled to 500 MHz, against 0.8 ps) and 0.31 to 0.43 ps per tap (doc/notes/ring.md). Combiner path mismatch at ss (benches/combiner_mc.sp through benches/devmeasure.py, 5 seeds): 0.34 ps. The whole transistor loop over 4 µs (`make loop-full`) reached 96.7 ns with the first ring before it was stopped (doc/loop_full.md), and it has not been run with the reworked ring.

The plots in doc/plots were generated from the bench folders of the sign-off run (tuning_*.png by `doc/plots/tuning.py C --run build/signoff/ecpll/spec/ring/C`, lock_tt.png by `doc/plots/make_plots.py --loop build/signoff/ecpll/spec/loop/tt`, phase_noise_tt.png and lock_model_tt.png by `doc/plots/make_model_plots.py --run build/signoff/ecpll/spec/model/tt`). The lock plot is the settling run, with the ring and divider as the fitted phase integrator, and the phase noise is the model's estimate by source.

### CPU time and CI time

| Bench (CPU seconds) | tt | ss | ff | CPU-minutes, share |
|---|---|---|---|---|
| Ring bench: 32 bands in grouped runs, Kvco levels and pushing, CTR ends, DAC sweep, drift runs | 3797 | 3909 | 5087 | 213, 110 |
| Loop bench: block runs, pre-run, settling run, two seven-cycle runs | 5177 | 4747 | 5693 | 260, 200 |
| Model bench: ring ends and fits, pump, detector, noise (tt) | 912 | 583 | 777 | 38, 35 |
| Bias bench | 124 | 132 | 257 | 8.6, 10 |
| Window comparator bench | 183 | 180 | 325 | 11.5, 8 |
| Logic bench and reset test (no corner) | 62 | | | 1.0, 2 |
| Faults: the pump-leg fault's bias bench at three corners, the logic fault's logic bench | 126 | 132 | 234 | 9.6 with the logic fault's 84 s, 70 |

These are the cpu_s figures of the clean-clone run of .ci/run on commit e7be30b (8 cores, empty HOME, ../shared beside the clone, nothing else running on the machine), summed by ../shared/tools/cpu_budget.py. That run took 75.4 minutes of wall time (4521 s). Its spec check took 72.2 minutes and passed 37 of 48 items, every other item being on the pending list, and its faults check took 2.3 minutes, so it ended SIGNOFF OPEN. The spec check used 532 CPU-minutes against the plan's 480, and CI 542 in all against 550. The ring, loop, model and window benches are over their shares.

Sign-off ran nine bench corners at a time (`-j 9` in `make test`): the ring's, the model's and the loop's three from the start, then the logic, window and bias benches as the model benches ended, 22 to 30 minutes in. The ff loop bench, whose seven-cycle runs take their own processes at normal priority, ended after 40 minutes. The tt and ss loop benches, at nice 10, ended after 69 and 66 minutes, and the ring benches after 64, 65 and 72 minutes. The total CPU over 8 cores now sets the CI time, not one chain.

| Change since the clean-clone run of 8608d07 (101 minutes, 704 CPU-minutes) | Where it shows |
|---|---|
| Settling run at 10 ps with chgtol 1e-16 in its deck, 3 ps on a retry | ff settling run 1255 CPU-s against 3139, with the same figures (loop and simulator notes) |
| The loop's ring block runs and seven-cycle runs at 3 ps at tt and ss, 2 ps on a retry | tt seven-cycle runs 1480 and 1487 CPU-s against 1672 and 1638 at 2 ps (loop notes) |
| The window bench's seed sweeps and its transient three at a time at normal priority | the window bench ended within 2 minutes at each corner (reason below) |
| `signoff run -j 9`, so that the ff loop bench starts at once | it started with the first nine; with 8 it waited 26 minutes for a model bench in the run of af509eb |
| The ring's DAC sweep at ngspice's 50 iterations a point, 1000 on a retry | about 130 CPU-s a corner (ring notes) |

The landing run of commit 5511419 failed in its spec check after 5838 s, and the part of its output that was kept does not name the failing item. The clean-clone run of af509eb points to the window bench at ff: started 52 minutes in, at nice 10 and one sweep at a time, it wrote its last line 12.7 minutes later with seven of its 21 sweeps (seeds 7114 to 7120, the first of them on its second try) and its transient still to run, and never printed its cpu_s, so its 15-minute time-out stopped it. That is the likely failure of 5511419, and it has not been shown by a run of that commit. The window bench now runs at normal priority with its sweeps three at a time, and ended within 2 minutes at each corner in the run of e7be30b, with the same figures as before (at ff, window_min_mv 114.52 and power_uw 2.4981, the same in a run of the bench alone).

Two earlier findings still hold. The ring's runs are bound by their edges: a ring band run at ff wrote 6403 points in 12 ns at a 10 ps limit with chgtol and 6106 at 2 ps, so a larger limit saves nothing there (simulator notes). And the load moves CPU seconds by up to a quarter from run to run, so a cut is judged from runs made side by side or from the simulated time and step. Meeting the shares needs the ring and loop benches to simulate less than every row's present measurement takes, and the steered CTR DAC (bias bench) made each ring, loop and model transient about 40 % slower, which CI could not take. Measured since, with ngspice's statistics on runs made side by side, its cost per time point follows its 18 % more transistors, and the rest of the 40 % was the machine's load; a leg with one tail and one steering pair (branch daccost, ring notes there) brings a ring band run at tt to 1.09 times the per-bit DAC's and meets both CTR rows in bias bench runs of each corner, and it is not on main until the other benches and a clean-clone sign-off run have been run with it (pending list).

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
| CTR[7:0] | in | ring centring code, mid-scale 128; each bit reaches the ring's DAC through a 6.6 µs low-pass |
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
| benches/ | ngspice decks, the sign-off bench commands (ring.py, bias.py, loop.py, model_bench.py, vwin.py, rtl.py), the measurement code, and devrun.py with devmeasure.py for the development decks |
| model/ | the Python loop model, lock sequence and noise budget, and the register block's reset codes |
| rtl/ | the logic in SystemVerilog |
| rnm/ | real-number SystemVerilog models of the ring, pump and filter, detector, divider, window comparator and duty detector |
| tb/ | the self-checking logic bench and the reset test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with cases/ and faults/ |
| doc/ | design review table, design notes by block, plots |
