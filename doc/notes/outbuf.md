# Output buffer

The output buffer takes the combined clock CKC, gates it with CLKEN, corrects its duty cycle with the 6-bit TRIM code and drives CLKOUT into 50 fF plus 2 fF of wire. A duty detector averages CLKOUT and its complement and compares them once per REF cycle, so the logic can search TRIM for the code at which DHI changes. The block is `outbuf` in blocks/outbuf.sp, built from the `outbuf_*` cells.

CKC passes through six inversions to CLKOUT (input inverter, gate, two corrector stages and two driver stages), so CLKOUT is in phase with CKC.

## Ports

| Port | Dir | Function |
|---|---|---|
| CKC | in | combined clock, loaded by one inverter of 6 fins each side |
| CLKEN | in | clock enable from the logic, REF domain |
| TRIM0..TRIM4 | in | trim magnitude, TRIM0 is the LSB |
| TRIM5 | in | trim sign, 1 lengthens the high time |
| CHOP | in | swaps the comparator inputs |
| REF | in | 100 MHz reference, the comparator decides on its rising edge |
| CLKOUT | out | core clock into 50 fF (the 2 fF wire load is inside the block) |
| DHI | out | duty decision, valid about 70 ps after the REF rising edge and held for the whole REF cycle |
| VDD, VSS | supply | |

## Enable

CLKEN is asynchronous to CKC, so it is retimed by two flip-flops clocked on the falling edge of CKC (rising edge of CKCB, the output of the input inverter). The gate is a NOR of CKCB and the inverted enable, which gives CKC AND EN. The enable only changes a flip-flop delay after CKC falls, while CKCB is high and holds the NOR output low, so neither edge of CLKEN can cut a pulse short. CLKOUT is low while the clock is disabled. The clock starts or stops two to three CKC cycles after CLKEN changes (see the enable run in the results).

## Duty-cycle corrector

The corrector is two identical inverting stages (`outbuf_dcc`). Each stage rises fast through a 16-fin PMOS and falls through a 2-fin NMOS in series with 0.8 kΩ. Its output Y carries five binary groups of trim units (weights 1, 2, 4, 8 and 16) and one group of ten offset units. A unit is a 4-fin NMOS used as a capacitor, gate on Y, whose source and drain are driven by a small switch pair (2-fin NMOS to VSS, 1-fin PMOS to VDD) from the unit's control pin. With the pin high the source and drain sit at VSS, the channel inverts while Y is high and the unit adds its inversion charge to the falling edge of Y. With the pin low they sit at VDD, the channel never forms, and only the overlap capacitance is left. Every unit thus adds the same charge to the slow fall, so the trim is linear and monotonic by construction, the MSB included.

A negative code (TRIM5 = 0) turns on units of the first stage. This delays the fall of X1, so the rising edge of CLKOUT comes later and the high time shrinks. A positive code turns on units of the second stage, which delays the fall of X2 and the falling edge of CLKOUT. The magnitude is the plain binary value of TRIM4..TRIM0, so code 0 can be written with either sign. The decode (`outbuf_trimbit`, one per bit) gives CP = TRIM(k) AND TRIM5 to the second stage and CN = TRIM(k) AND NOT TRIM5 to the first.

| Code | TRIM5 | TRIM4..0 | Units on |
|---|---|---|---|
| +31 | 1 | 11111 | second stage, all 31 |
| +1 | 1 | 00001 | second stage, weight 1 |
| 0 | x | 00000 | none |
| −1 | 0 | 00001 | first stage, weight 1 |
| −31 | 0 | 11111 | first stage, all 31 |

The offset units are always on in the first stage and always off in the second, so both stages carry the same devices. They shorten the high time by about ten steps, which takes out the 1.3 to 1.45 % that the combiner adds (its falling edges run through the series stacks) and most of what the driver adds.

The step holds over the corners because its two parts move in opposite directions. The fall of Y is set mostly by the 2-fin NMOS, which is slow at ss and fast at ff. The inversion charge of a unit over the swing from VDD to VDD/2 is smaller at ss (high threshold, 125 C) and larger at ff. The largest step is 0.362, 0.378 and 0.369 % at tt, ss and ff (results below), where a delay made of transistors alone changes by about 1.8 to 1 between ss and ff (the combiner's T0 to CKC delay, combiner notes). The resistor adds a part that follows rspread. The NMOS fins and RD were chosen by trial for equal steps at ss and ff (see the design failures), and the unit size then sets the step at about 0.35 % of the 4.5 GHz period.

Every node in the corrector is driven in both states of its pin, so no trim code needs `uic` or `.ic` to find its operating point. The design decks carry a 1 nS leak on every node for the ff corner (see the design failures), and a bench of this block needs it too.

## Driver

The last inverter has 56 NMOS and 72 PMOS fins (4 fingers), driven by a 9/12-fin inverter. It was first sized at 36/48 fins, whose edges were too slow at ss, so it was enlarged by half. The edges are 13 to 21 ps into 52 fF over the corners (results below).

## Duty detector

The true input of the detector is taken from CLKOUT itself, after the driver, through the first filter resistor. The complement is made by a 5/4-fin inverter on CLKOUT that drives only its filter. Its NMOS is made a little stronger than its PMOS so that the averages of CLKOUT and CLKOUTB sum to close to VDD. Each of the two signals is averaged by two RC sections (100 kΩ and 20 fF, then 250 kΩ and 20 fF). The 100 kΩ keeps the filter current below 4 uA, which does not disturb the edges of CLKOUT or of the complement inverter.

The filter poles are at 7.7 ns and 1.3 ns (tt passives). The first section alone leaves a ripple of VDD·D(1−D)·T/(R1C1), about 19 mV peak to peak at 4.5 GHz, and the second section divides it by 2π·4.5 GHz·R2C2 = 141, which leaves 0.14 mV. On the difference of the two filters that is 0.28 mV, or 0.02 % of duty against the 0.1 % wanted, because 1 % of duty moves the difference by 14 mV.

The settling rules follow from the slow pole, taken at the ss passives (rspread 1.15 and cspread 1.10 make it 9.7 ns):

| Event | Wait before DHI is trusted | Reason |
|---|---|---|
| CLKEN rises | 8 REF cycles | the filters start at 0 V and VDD while the clock is gated, an error worth 50 % of duty, and 80 ns is 8 time constants at ss |
| TRIM changes | 6 REF cycles | a full-range step of 22.2 % (code −31 to +31 at ss) settles to about 0.06 % of duty in 60 ns at ss, a sixth of one step |

CHOP selects which filter goes to which comparator input, through transmission gates of 2 fins. The comparator is a StrongARM latch with an NMOS input pair (4 fins, 40 nm), clocked by REF through two inverters, followed by a NAND SR latch and an output inverter. The latch evaluates while REF is high, and the SR latch holds the decision while the StrongARM is reset.

| CHOP | DHI = 1 means |
|---|---|
| 0 | duty of CLKOUT above 50 % |
| 1 | duty of CLKOUT below 50 % |

The logic averages the two codes found with CHOP = 0 and CHOP = 1, which removes the comparator's offset. It does not remove the detector's own systematic error, which comes from the complement inverter and from the difference between the average of CLKOUT and its duty at the 50 % crossings. Because the filters carry no DC current, each settles to the time average of its input, so the detector balances where the averages of CLKOUT and CLKOUTB are equal. The trim runs give that average difference for every code, and the duty at which it crosses zero, interpolated between the two codes around it, is the CLKOUT duty at which DHI changes (results below).

## Results

All figures come from transient runs of the schematic transistors at 4.5 GHz with 50 fF on CLKOUT, and the duty taken at the 50 % crossings of CLKOUT over whole periods. The CPU time is that of the single-threaded ngspice runs, taken while the machine was shared with other runs.

### Trim table

`design/outbuf_trim.py` runs `design/outbuf_trim.sp` once for each code (2 ns, 0.5 ps step, CLKEN high from the start) on two workers and measures the last five periods. CKC comes from the bench driver (`--source drv`, an ideal 20 ps edge through two 4-fin kit inverters, 50.3 % at the block's pin) or from the combiner (`--source comb`, nine taps at 500 MHz through 5-fin kit inverters with 1 fF each). A code whose run fails is listed and fails the table. The tables below were run with:

```
build/venv/bin/python design/outbuf_trim.py --corner tt --tstop 2n              # and --corner ss, --corner ff
build/venv/bin/python design/outbuf_trim.py --corner tt --tstop 2n --wire 2     # every wire load doubled
```

| Run | −31 | −16 | −15 | 0 | +15 | +16 | +31 | Range from code 0 | Steps | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 38.24 | 43.36 | 43.70 | 48.83 | 54.10 | 54.46 | 59.83 | −10.59, +11.00 | 0.340 to 0.362 | 562 s |
| ss | 38.84 | 44.21 | 44.56 | 49.73 | 55.11 | 55.47 | 61.04 | −10.89, +11.31 | 0.344 to 0.378 | 563 s |
| ff | 37.52 | 42.70 | 43.05 | 48.32 | 53.76 | 54.13 | 59.64 | −10.80, +11.32 | 0.344 to 0.369 | 578 s |
| tt, wire = 2 | 38.22 | 43.37 | 43.71 | 48.85 | 54.12 | 54.48 | 59.85 | −10.63, +11.00 | 0.341 to 0.362 | 594 s |
| ss, wire = 2 | 38.63 | 44.15 | 44.50 | 49.72 | 55.11 | 55.47 | 61.05 | −11.09, +11.33 | 0.342 to 0.392 | 595 s |
| ff, wire = 2 | 37.52 | 42.71 | 43.06 | 48.34 | 53.78 | 54.14 | 59.65 | −10.82, +11.31 | 0.345 to 0.369 | 566 s |

Duties are CLKOUT in percent with CKC from the bench driver (50.33, 50.27 and 50.38 % at tt, ss and ff), so code 0 here is not the untrimmed duty of the chip (see below). The tt and ss rows come from the deck of commit ff59313, whose leak on every node was 1 pS, the ff row and the wire = 2 rows from the deck of commit b74b585 (1 nS). Rerun with the deck of commit b74b585, with the cells drawn since, the tt and ss tables agree with these rows within 0.01 % in every figure above (tt: −10.58 and +11.00 %, steps 0.340 to 0.362 %, 616 s of CPU; ss: −10.89 and +11.31 %, steps 0.340 to 0.378 %, detector balance 50.12 %, 590 s of CPU) and every code again found its operating point.

The step is the difference between adjacent codes, over all 62 pairs. Every step is positive at every corner and wire load, so the trim is monotonic, and the MSB steps (−16 to −15 and +15 to +16) are 0.340 to 0.366 %, like the others. The range covers ±10 % at every corner and wire load, with 0.59 % to spare at the tightest (tt, negative side). The largest step is 0.378 % at wire = 1 (ss, +30 to +31) and 0.392 % with every wire load doubled (ss, −31 to −30), which leaves 2 % of margin to the 0.4 % of the plan. The steps grow slightly towards the ends of the range, because a fully loaded stage comes closer to the end of its half period before its fall is over, and more so with the extra wire load. Doubling the wire loads moves code 0 by at most 0.02 % and the detector balance by at most 0.05 %.

CLKOUT edges (20 to 80 %, worst over the 63 codes) are 13.1 and 13.8 ps at tt, 21.1 and 21.0 ps at ss and 8.5 and 9.4 ps at ff, for rise and fall, and 21.9 and 21.7 ps at ss with wire = 2. The block draws 0.182 mW at tt with code 0 (0.172 mW at ss, 0.196 mW at ff), the 50 fF load included and REF held low, from the trim runs' supply current over the five measured periods.

### Untrimmed duty

With CKC from the combiner, its nine taps fed from ideal 500 MHz phases through kit inverters (`--source comb --codes=-1:1 --tstop 4n --periods 9`, one ring period):

| Corner | CKC | CLKOUT, code −1 | code 0 | code +1 | CPU |
|---|---|---|---|---|---|
| tt | 51.24 % | 49.58 % | 49.92 % | 50.27 % | 85 s |
| ss | 50.98 % | 50.46 % | 50.81 % | 51.16 % | 82 s |
| ff | 51.29 % | 48.98 % | 49.33 % | 49.69 % | 83 s |

With ideal tap phases and nominal devices the untrimmed duty is therefore within 0.81 % of 50 % at every corner. The corrector passes a change of the CKC duty with a gain of about 1.2 (CKC 50.33 % and 51.24 % at tt give 48.83 % and 49.92 %). What is left over the corners is the driver's own asymmetry, which moves with the ratio of PMOS to NMOS strength (49.33 % at ff against 50.81 % at ss). The trim reaches at least 10.1 % below and 10.6 % above 50 % at every corner (code 0 here plus the ranges of the table above), which leaves about 9.3 % each way for mismatch and for the ring's own difference of rising and falling stage delays. The mismatch of the combiner and buffer was not run here, and the duty bench holds it. How much of the range the ring's own edges take has not been measured.

### Detector systematic error

The CLKOUT duty at which the detector's averages balance, from the same trim runs (`detector_balance_pct`), is:

| Corner | Detector balances at | Error |
|---|---|---|
| tt | 50.00 % (49.93 % with CKC from the combiner) | 0.00 % (−0.07 %) |
| ss | 50.13 % | +0.13 % |
| ff | 49.97 % | −0.03 % |

These are the trim tables above (wire = 1), each interpolated between the two codes around the crossing. A difference of 1 % of VDD in the averages is 0.5 % of duty, and the averages differ by about 2 % of VDD for each 1 % of duty, as for an ideal detector. From the averages alone, the trimmed duty after the chopped search is off 50 % by this error plus up to half a step (0.19 %), at most 0.32 %. The comparator runs below leave open a further shift of up to about 0.3 %.

A detector run on transistors with the comparator, made with the previous corrector at commit 44efd8a (the detector cells are unchanged), put DHI at 0 with CLKOUT at 48.99 % and at 1 with 50.99 % in both CHOP polarities, and gave a ripple of 0.11 mV on one filter and 0.21 mV on the difference at tt. Its command and figures are in the notes of that commit.

The comparator was run with the new corrector at tt (`design/outbuf_tb.sp`, 36.5 ns, 1 ps step, REF rising at 5, 15, 25 and 35 ns, codes +5 and +6, CLKOUT at 49.91 and 50.26 %, 90 to 98 s of CPU each):

```
build/venv/bin/python design/devrun.py design/outbuf_tb.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.5 --set TON=1p --set TOFF=40n --set TREF=5n --set TSTOP=36.5n --set STEP=1p \
    --set CHOP=0 --set PRESET_T=0.4985 --set PRESET_C=0.5015 \
    --set T5=1 --set T4=0 --set T3=0 --set T2=1 --set T1=0 --set T0=1 --folder build/runs/outbuf-det-p5
```

(code +6 sets T1=1, T0=0, PRESET_T=0.5020 and PRESET_C=0.4980, and CHOP=1 gives the other polarity), measured with the `duty` and `sample` commands of the notes of commit 44efd8a.

| CLKOUT duty | CHOP | DHI at 15, 25, 35 ns | FT − FC at 15, 25, 35 ns |
|---|---|---|---|
| 49.91 % | 0 | 0, 0, 0 | −5.9, +0.7, +2.6 mV |
| 49.91 % | 1 | 1, 1, 1 | −5.9, +0.7, +2.6 mV |
| 50.26 % | 0 | 0, 0, 1 | −1.1, +5.6, +7.5 mV |
| 50.26 % | 1 | 1, 1, 0 | −1.1, +5.6, +7.5 mV |

At the third decision DHI reads 49.91 % as below and 50.26 % as above 50 % in both polarities, so DHI changes between them. The first two decisions at 50.26 % are still wrong, because the start of the run disturbs the presets (FT − FC is −22.9 mV at 5 ns). Two things are left open. The decisions changed between +5.6 and +7.5 mV of filter difference in both polarities, while the averages of the trim runs give about +3.6 mV at 50.26 %, and FT − FC was still rising at 35 ns. The filters were not run to their settled values, so the comparator runs bound the detector's error only to 49.91 to 50.26 % at the third decision. A run long enough to settle is needed to tell whether the comparator's kickback on the filter nodes moves the balance by the 0.2 to 0.3 % that this gap suggests.

### Code change while running

The trim code changes while the clock runs, because the logic writes TRIM on REF. Changing a unit's control moves its source and drain by the whole supply, which couples into the corrector node through the unit. `design/outbuf_step.sp` runs CKC from the bench driver and switches every TRIM bit at 1.5 ns through a bench driver (20 ps ramp at the source), for 3 ns with a 0.5 ps step. The high times of the nine CLKOUT pulses from 0.9 ns are measured with:

```
build/venv/bin/python design/devrun.py design/outbuf_step.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.5 --set TSW=1.5n --set STEP=0.5p --set TSTOP=3n --set BLOCK=blocks/outbuf.sp \
    --set SOURCE=$PWD/design/outbuf_src_drv.sp \
    --set A0=0 --set A1=0 --set A2=0 --set A3=0 --set A4=1 --set A5=0 \
    --set B0=1 --set B1=1 --set B2=1 --set B3=1 --set B4=0 --set B5=0 --folder build/runs/outbuf-step-tt-m16m15
build/venv/bin/python design/devmeasure.py pulses build/runs/outbuf-step-tt-m16m15/outbuf_trim.txt --deck outbuf_trim \
    --corner tt --signal clkout --start 0.9n --stop 2.95n --until 3n
```

| Run | Change | High times before, at and after the change | CPU |
|---|---|---|---|
| tt | −16 to −15 | 96.34, 96.36, 97.05, 97.11 ps | 15 s |
| tt | +15 to +16 | 120.22, 126.83, 120.96, 121.03 ps | 15 s |
| tt | −31 to +31 | 84.97, 83.94, 132.26, 132.99 ps | 15 s |
| ss | −16 to −15 | 98.24, 98.63, 98.25, 99.04 ps | 15 s |
| ff | −31 to +31 | 83.36, 83.40, 132.33, 132.55 ps | 15 s |

Every pulse reaches the full swing (10, 50 and 90 % of VDD), so a code change makes no runt. The worst disturbance is one pulse 5.8 ps longer than its neighbours (+15 to +16 at tt, 2.6 % of duty for one period), and the high time is within 0.1 ps of its new value from the second period after the change. The trim runs before READY, so the cores never see this.

### Enable

The enable run (`design/outbuf_tb.sp` at tt with code 0, CKC from a 6-fin inverter fed by a 20 ps PWL) raises CLKEN at 0.570 ns and lowers it at 1.842 ns (2.5 ns, 0.5 ps step, 10.6 s of CPU):

```
build/venv/bin/python design/devrun.py design/outbuf_tb.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.5 --set TON=0.539n --set TOFF=1.813n --set TREF=20n --set TSTOP=2.5n --set STEP=0.5p \
    --set CHOP=0 --set PRESET_T=0 --set PRESET_C=1 \
    --set T5=0 --set T4=0 --set T3=0 --set T2=0 --set T1=0 --set T0=0 --folder build/runs/outbuf-enable
F=build/runs/outbuf-enable/outbuf_tb.txt
M="build/venv/bin/python design/devmeasure.py --corner tt --until 2.5n"
$M pulses $F --signal clken                             # first_rise_ns, last_fall_ns of CLKEN
$M pulses $F --signal clkout                            # first_rise_ns, pulses, full_swing, widths_ps
$M peak $F --signal clkout --start 0.1n --stop 0.9n     # peak_mv before the clock starts
$M peak $F --signal clkout --start 2.35n                # peak_mv after it stops
```

| Enable check | Result |
|---|---|
| First CLKOUT rising edge | 0.993 ns |
| Pulses | 6, each crossing 10 %, 50 % and 90 % of VDD |
| Pulse widths at 50 % | 106.88 ps for the first, then 106.77 to 106.97 ps |
| Last CLKOUT falling edge | 2.211 ns, 0.37 ns after CLKEN falls |
| CLKOUT while disabled | below 0.14 mV (from 0.1 to 0.9 ns and from 2.35 ns to the end) |

The first pulse is now within 0.1 ps of the others. With the first corrector it was 6 ps narrower, because its slow nodes had been idle while the clock was gated.

## Design failures

**Large duty error at the slow corner.** The first corrector loaded each stage with 28 fF and trimmed it with binary legs of a one-fin input device and a long switch in parallel with a 12-fin inverter. At ss its nodes were too slow to settle within a half period, CLKOUT ran at 59.0 % for CKC at 49.7 % and the trim spanned 38.0 to 79.1 % (notes and runs of commit 44efd8a). Fix: each stage now has one slow edge only, whose fall ends within the half period at every corner, and the untrimmed duty is within 0.81 % of 50 % at every corner (CKC from the combiner).

**Trim not monotonic at the MSB.** Parallel legs add drive, and an edge delay goes as 1/(1 + x) for an added drive x, so the legs compressed: the weight-16 leg moved the duty less than legs 1 to 8 together, and code +16 gave 53.66 % against 53.88 % for +15 at tt (commit 44efd8a). Fix: a switched capacitor adds charge to the fall, which is linear in the number of units, so no binary weighting can step back.

**Operating point did not converge.** With some trim codes the DC operating point of the first corrector failed in gmin and source stepping, and the benches started from zero with `uic`. The node between each leg's input device and its switch floats when both are off. The first switched-capacitor trial left the bottom plate of each unit floating when its switch was off, and its operating point failed at ff for code +16. Fix: every unit's source and drain are driven to VSS or VDD by a switch pair, so no corrector node floats. With that, all 63 codes found their operating point without `uic` and without any option at tt and ss (tables of commit 8229606, RD 1.0 kΩ), but at ff codes −19, −27 and −28 failed, with NaN spreading from the bench driver. A leak of 1 pS on every node (`.options rshunt=1e12`) was enough in the first tries, but the ff table of commit ff59313 still failed at codes −27 and −5 with it, and which codes fail changes with the order of the devices in the netlist. `gmin=1e-10` did not help. The likely cause is nodes between two off devices elsewhere in the block (the stacks of the decode's NANDs and of the gate's NOR, the comparator's tail while REF is low), which the OSDI devices give no conductance at −40 C. With 1 nS on every node (0.7 nA at VDD, far below any current of the block) every code of every table below found its operating point. A leak on every node is a simulator setting, not a device, and the design decks say so where they set it.

**Step spread over the corners.** A corrector made of transistors alone changes its step with the transistors' speed. The first switched-capacitor trials show how the split of the fall between the NMOS and RD sets the spread, from `design/outbuf_trim.py` runs at codes −31, −1, 0, +1 and +31 on copies of the cell that were not kept:

| Fall | Unit | Step at ss | Step at ff | Range at ss |
|---|---|---|---|---|
| 8-fin NMOS, 5 kΩ | 3-fin unit, driven | 0.263 % | 0.349 % | −8.0 and +8.4 % |
| 4-fin NMOS, 3.5 kΩ | 3-fin unit, driven | 0.268 % | 0.319 % | −7.9 and +8.4 % |
| 3-fin NMOS, 2.5 kΩ | 4-fin unit, driven | 0.349 % | 0.395 % | −10.7 and +11.2 % |
| 2-fin NMOS, 1.0 kΩ | 4-fin unit, driven | 0.367 % | 0.377 % | −11.4 and +11.8 % |

A resistor-dominated fall makes the step grow at ff, where the units grow and the resistor shrinks, and an NMOS-dominated fall balances them. The 2-fin NMOS with 1.0 kΩ then gave 0.4025 % at ss between codes −31 and −30 in the full table, so RD went to 0.8 kΩ.
