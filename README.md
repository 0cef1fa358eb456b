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

Every figure below names the run that made it and whether it comes from schematic transistors (ASAP7 models, ideal R and C, stated wire loads), the loop model (model/, with its parameters from transistor block runs at the same corner) or the real-number models of the logic bench.

### Closed loop at 4.5 GHz (N = 5), loop bench

From the loop bench (benches/loop.py) of the sign-off run described under "CPU time and CI time" below, on schematic transistors. The settling run has transistor PFD, pump, filter and bias, with the ring and divider as a phase integrator fitted to block runs at the same corner. The ten-cycle runs have every analog block on transistors, the ring with its CTR DAC at mid-scale. The pump code is the register block's (12) at every corner.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| locked (settling run locked, 5 ring cycles per REF cycle, correction of the right sign) | 1 | 1 | 1 | at least 1 |
| Settling run: worst phase error over the last 20 REF cycles, from 1 ns | 28.5 ps | 40.3 ps | 20.3 ps | under 50 ps |
| Ten-cycle runs: mean VCTRL and last feedback edge, stepped run less the other | −17.8 mV, +1016 ps | −19.4 mV, +968 ps | −17.2 mV, +1022 ps | negative, positive |
| Model against transistors, worst of the settling run and the ten-cycle difference | 15.3 % | 16.7 % | 16.0 % | at most 20 % |
| Supply power at 4.5 GHz, run without the step | 4.92 mW | 3.73 mW | 6.50 mW | at most 12 mW at tt |
| Band, lock VCTRL, Kvco at lock (ring rate) | 6, 0.346 V, 259.8 MHz/V | 1, 0.302 V, 217.7 MHz/V | 12, 0.340 V, 269.1 MHz/V | |
| Loop gain with the register code, against nominal | 1.04 | 0.87 | 1.08 | 0.8 to 1.25 planned |

Power by block at tt, from the run without the step: ring with its bias, CTR DAC, banks and taps 4.39 mW, output buffer with the 50 fF load 0.31 mW, bias, detector and pump 0.16 mW, combiner 0.055 mW, divider 0.001 mW. The ring decks hold every ring node at alternate rails in the operating point and guess the DAC's bias nodes, which is then found at every corner (doc/notes/loop.md).

### Loop model, model bench

From the model bench (benches/model_bench.py) of the same sign-off run. The figures come from the loop model, with Kvco, Icp and its spread, the detector's reset pulse and the noise sources taken from transistor block runs at the corner, and the register block's pump code at VCTRL 0.28 and 0.42 V with Icp at ±3 sigma. Jitter is an estimate from simulated sensitivities (the impulse sensitivity from charge kicks) and device noise from .noise, because ngspice devices are silent in transient.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Closed-loop bandwidth, lowest over ratios | 3.19 MHz | 2.90 MHz | 3.30 MHz | at least 2.5 MHz |
| Closed-loop bandwidth, highest over ratios | 5.47 MHz | 4.59 MHz | 5.82 MHz | at most 6 MHz |
| Peaking, worst | 1.07 dB | 0.96 dB | 1.27 dB | at most 1.5 dB |
| Reset to LOCK, worst ratio and release | 3.62 µs | 4.50 µs | 3.12 µs | at most 5 µs |
| Loop gain against nominal, code 12, Icp ±3 sigma | 0.83 to 1.31 | 0.75 to 1.12 | 0.86 to 1.40 | 0.8 to 1.25 planned |
| Integrated jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | **7.59 ps** | | | at most 5 ps at tt |
| Jitter by source: ring bias / pump / filter / ring devices / reference | 7.36 / 1.43 / 0.90 / 0.72 / 0.16 ps | | | |
| UP/DN mismatch (1 sigma), static phase offset (3 sigma), reference spur at CLKOUT | 8.4 %, 19.3 ps, −85.9 dBc | 6.5 %, 21.1 ps, −86.6 dBc | 10.5 %, 17.7 ps, −86.1 dBc | |

Jitter is dominated by the ring bias: the starving current of all nine stages comes from the same two bias lines, so their noise moves the whole ring at once. The fixed part of the bias and every CTR line are filtered, which took the estimate from 17.5 ps (ring before the DAC) to 7.59 ps; what is left is the noise of the diodes after the filters (four recorded attempts, doc/notes/ring.md).

### Ring bench, every band at VCTRL 0.20, 0.35 and 0.50 V, the CTR ends and the drift

From the ring bench (benches/ring.py) of the same sign-off run, on schematic transistors, with each tap loaded by the combiner's measured input and every second buffer by a copy of the divider's clock input and the band counter's 0.5 fF. CTR is at mid-scale unless named.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cover 2.7 / 3.6 / 4.5 GHz (margin) | 6.92 / 7.11 / 7.10 % | 6.48 / 4.89 / 3.89 % | 7.95 / 8.03 / 7.07 % | at least 0 |
| Overlap of adjacent bands (share of a step) | 166.5 % | 126.1 % | 190.9 % | at least 30 % |
| Reach from VMID, margin (design review R2) | 4.21 / 4.26 / 4.07 % | 2.68 / 2.65 / 2.43 % | 4.75 / 4.93 / 4.86 % | at least 0 |
| Kvco/f at the three targets, VCTRL 0.28 V | 0.557 to 0.561 /V | 0.482 to 0.503 /V | 0.570 to 0.574 /V | at least 0.35 /V (own rows) |
| Kvco/f at the three targets, VCTRL 0.42 V | 0.514 to 0.517 /V | 0.435 to 0.452 /V | 0.533 to 0.538 /V | at least 0.35 /V (own rows) |
| Kvco/f over mid-scale and both CTR ends, both levels, three targets | 0.487 to 0.577 /V | 0.412 to 0.503 /V | 0.502 to 0.594 /V | at least 0.35 /V (own row) |
| Largest over smallest of those | 1.18 | 1.22 | 1.18 | at most 1.4 (own row) |
| CTR range at VMID, CTR 0 / CTR 255 | **−19.9 / +18.8 %** | **−18.1 / +16.1 %** | **−20.5 / +19.6 %** | −25 / +25 % (own rows) |
| Largest and smallest CTR step | 0.204 / 0.118 % | 0.195 / 0.104 % | 0.209 / 0.123 % | at most 0.25 %, above 0 (own rows) |
| Drift margin, band picked at one temperature and supply extreme, 2.7 / 3.6 / 4.5 GHz | 13.7 / 12.5 / 11.3 % | 11.8 / 9.1 / 13.1 % | 15.3 / 15.4 / 16.6 % | at least 0 (own rows) |
| Kvco at the 500 MHz lock point | 264.7 MHz/V | 215.8 MHz/V | 273.9 MHz/V | |
| Span of the 32 bands | 202 to 745 MHz | 155 to 581 MHz | 270 to 941 MHz | 300 to 500 MHz covered |
| Ring block power in the 500 MHz band at VMID | 4.42 mW | 3.57 mW | 5.91 mW | |

Kvco/f at the crossings with the DAC, over CTR 0, 128 and 255 and both levels in the corner's picked bands (benches/ring_kvco.py runs recorded in doc/notes/ring.md, schematic transistors): 0.456 to 0.589 /V at ss and −40 C (1.29 to 1), 0.457 to 0.534 /V at ff, 125 C and 0.665 V (1.17 to 1). The CTR range misses ±25 %: with every step at most 0.25 %, a linear DAC reaches at most −24.2 and +24.1 % of its current, and this one gives part of that up to hold Kvco/f over CTR (doc/notes/ring.md). The drift rows that the range serves are met at every corner.

### Logic, window comparator and detector

| Figure | Result | Run, source |
|---|---|---|
| Logic bench: failed checks, cases, listed misses | 0, 25, 0 | rtl bench (benches/rtl.py), real-number models |
| Reset test: outputs unknown after reset | 0 | rtl bench, Icarus |
| Lock time in the logic bench, worst lock case | 4.29 µs (ss, gain 0.8, target at the band edge) | rtl bench, real-number models |
| VCTRL window thresholds, tt / ss / ff | 0.280 and 0.420 / 0.266 and 0.399 / 0.294 and 0.441 V (0.4 and 0.6 of VDD) | vwin bench (benches/vwin.py), schematic transistors |
| Window comparator: random offset (1 sigma, 20 seeds), narrowest window, power at tt | 11.3 and 7.9 mV, 107.5 mV, 1.97 µW | vwin bench, schematic transistors |
| PERR window, tt / ss / ff | 192 / 184 / 192 ps (150 to 250 ps planned) | window bench (benches/pfd_window.py, doc/notes/pfd.md), schematic transistors |
| PERR window at the crossings | 99 ps at ff and 125 C, above 343 ps at ss and −40 C | same bench, on the pending list |

### Block benches during design

These were run once from each block's own bench and are recorded in the block's notes. One-stage mismatch of the ring at ss (design review R6, benches/ring_mismatch.py, 20 seeds): 0.79 ps (falling) and 0.40 ps (rising) per stage edge at a 103 ps stage delay before the CTR DAC, 0.85 ps when scaled to 500 MHz, against 0.8 ps, and 0.31 to 0.41 ps per tap; with the present CTR DAC 0.864 and 0.412 ps at 107.3 ps (0.89 ps scaled) and 0.31 to 0.43 ps per tap (one development run, doc/notes/ring.md). Combiner path mismatch at ss (benches/combiner_mc.sp, 5 seeds): 0.34 ps. The whole transistor loop over 4 µs (`make loop-full`) reached 96.7 ns with the first ring before it was stopped (doc/loop_full.md), and it has not been run with the reworked ring.

The plots doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png (tuning curves of every band) were generated by doc/plots/tuning.py from the ring bench folders of the clean-clone sign-off run described below. doc/plots/lock_tt.png (settling run, transistor detector, pump and filter with the fitted ring) comes from doc/plots/make_plots.py, and doc/plots/phase_noise_tt.png and lock_model_tt.png (loop model) from doc/plots/make_model_plots.py, both run on the tt folders of the clean-clone sign-off run described below.

### CPU time and CI time

| Bench (CPU seconds) | tt | ss | ff |
|---|---|---|---|
| Ring bench: 32 bands, Kvco levels, CTR ends, DAC sweep, drift runs | 3481 | 3724 | 5133 |
| Model bench: ring ends and fits, pump, detector, noise (tt) | 1293 | 791 | 1303 |
| Loop bench: block runs, pre-run | 682 | 656 | 1047 |
| Loop bench: ten-cycle runs | 1696, 1626 | 1573, 1518 | 2783, 2829 |
| Loop bench: settling run, 1.2 µs | 1082 | 1050 | 1625 |
| Window comparator bench | 115 | 94 | 235 |
| Logic bench and reset test (no corner) | 49 | | |

These are the cpu_s figures of the clean-clone run of .ci/run on commit aabbdf8 (8 cores, empty HOME, ../shared beside the clone). That run took 107 minutes of wall time (6409 s) and ended SIGNOFF OPEN with exit code 0. Its spec check passed 34 of 44 items in 90 minutes, and every other item is on the pending list. The faults check passed both planted faults in another 16 minutes. The loop bench took 90, 87 and 58 minutes of wall time at tt, ss and ff. Sign-off runs at most eight bench corners at once, in the order of the locked rows, so the ff loop bench started 9 minutes into the spec check, when the ss model bench had ended.

That is over the 100 minutes CI may take. The tt and ss loop benches were the last to end: with two workers, their settling runs waited for a ten-cycle run, and their runs at nice 10 gave way to the ring benches at nice 5, which the CTR DAC made 2.3 times longer (206 CPU-minutes in all, against a budget of 140). After this run the loop bench was given three workers at tt and ss, so the settling run starts beside the two ten-cycle runs; a loop bench run at tt alone checked that change (doc/notes/loop.md), and the whole of CI has not been run again with it.

The specification's aim of 30 minutes for CI is out of reach while lock is shown on transistors at every corner. The ten-cycle transistor runs alone take 25 to 47 CPU-minutes each, and the loop bench needs about an hour of wall time at each corner.

## Getting started

Two commands do all the set-up on a fresh machine (they build a Python environment in build/venv and the netlists from the xschem schematics):

| Command | What it does |
|---|---|
| `make demo` | the main job: the closed loop at the typical corner (block runs, the settling run and the two ten-cycle transistor runs, each shown as it starts and ends with its CPU time), printing its figures |
| `make test` | the unit tests of the measurement scripts, then `signoff run signoff/ecpll.toml` |

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice 45 with OSDI, xschem, Icarus Verilog, GNU make and Python 3.11. The last line of `signoff run` gives the verdict, and only a last line of `SIGNOFF PASS` is signed off. While rows are still open the run ends with `SIGNOFF OPEN`, and every open row is listed with its reason in signoff/pending, which CI prints.

Other targets: `make netlists` (xschem to SPICE), `make unit` (tests only), `make rtl` (the logic bench and the reset test), `make plots` (the plots in doc/plots from runs in build/runs), `make loop-full` (the whole transistor loop at tt, outside CI, see doc/loop_full.md).

## Ports

The analog top is blocks/ecpll_analog.sp and the logic is rtl/ecpll_logic.sv. They are simulated apart: the logic bench closes the loops around real-number models (rnm/), and the loop benches drive the analog top's codes from the register block's reset values.

| Port of the analog top | Direction | Function |
|---|---|---|
| REF | in | 100 MHz reference |
| RSTB | in | divider reset, released in step with REF by the logic |
| IREF | in | 10 µA bias current from the SoC reference |
| BAND[4:0], NSEL[1:0], ICP[4:0] | in | ring band, feedback ratio (0, 1, 2 for 3, 4, 5), pump current in IREF/4 steps |
| TRIM[5:0], CHOP, CLKEN | in | duty trim (TRIM5 sign), detector chop, clock enable |
| CTR[7:0] | in | ring centring code, mid-scale 128; each bit reaches the ring's DAC through a 6.6 µs low-pass |
| PRESET, PRESETB | in | tie VCTRL and the filter capacitor to VMID |
| CLKOUT | out | core clock into 50 fF |
| FB, CKR, PERR, DHI | out | divider output, ring clock for the band counter, phase-error flag, duty decision |
| VHI, VLO | out | VCTRL above 0.6 VDD and below 0.4 VDD, sampled on the REF rising edge (window comparator) |
| VCTRL | out | loop filter node, for probing only |
| VDDA, VDDR, VDDD, VDDC, VDDO, VSS | supply | 0.7 V ±5 %, split by block so that benches read power by block; one net in the product |

The window comparator (blocks/vwin.sp) sits in the analog top on VCTRL and the detector's supply. The CTR centring DAC is part of the ring (blocks/ring.sp, cells ring_ctrdac, ring_ctrdec and ring_ctrlpf): it copies the ring's master bias current into the starve bias diodes with a gain of (320 + CTR)/272, beside a resistor part that CTR does not scale, and its upper two bits are thermometer-coded (doc/notes/ring.md).

| Port of the logic | Direction | Function |
|---|---|---|
| REF, RSTN | in | reference clock, asynchronous reset (active low) |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register writes, synchronous to REF |
| REG_RDATA[7:0] | out | register reads |
| LOCK, LOL, READY | out | lock, loss of lock (sticky), clock trimmed and ready |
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

A write to a missing address, a read-only register or an out-of-range value changes nothing and sets BAD_WRITE. The sequence and its timing are in doc/notes/logic.md.

## Repository

| Folder | Holds |
|---|---|
| cells/ | xschem leaf cells and the project's ASAP7 device symbols (cells/asap7) |
| blocks/ | hand-written SPICE of the blocks above the leaf cells, and the analog top |
| benches/ | ngspice decks, the sign-off bench commands (ring.py, loop.py, model_bench.py, vwin.py, rtl.py) and the measurement code |
| model/ | the Python loop model, lock sequence and noise budget, and the register block's reset codes |
| rtl/ | the logic in SystemVerilog |
| rnm/ | real-number SystemVerilog models of the ring, pump and filter, detector, divider, window comparator and duty detector |
| tb/ | the self-checking logic bench and the reset test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, with cases/ and faults/ |
| doc/ | design review table, design notes by block, plots |
