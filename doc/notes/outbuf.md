# Output buffer

The output buffer takes the combined clock CKC, gates it with CLKEN, corrects its duty cycle with the 6-bit TRIM code and drives CLKOUT into 50 fF plus 2 fF of wire. A duty detector averages CLKOUT and its complement and compares them once per REF cycle, so the logic can search TRIM for the code at which DHI changes. The block is `outbuf` in blocks/outbuf.sp, built from the `outbuf_*` cells.

CKC passes through six inversions to CLKOUT (input inverter, gate, two corrector stages and two driver stages), so CLKOUT is in phase with CKC, about 120 ps later at tt (see the results).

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

CLKEN is asynchronous to CKC, so it is retimed by two flip-flops clocked on the falling edge of CKC (rising edge of CKCB, the output of the input inverter). The gate is a NOR of CKCB and the inverted enable, which gives CKC AND EN. The enable only changes a flip-flop delay after CKC falls, while CKCB is high and holds the NOR output low, so neither edge of CLKEN can cut a pulse short. CLKOUT is low while the clock is disabled. The clock starts or stops two to three CKC cycles after CLKEN changes (0.47 ns to the first rising edge and 0.41 ns to the last falling edge in the enable run of the results).

The first pulse after enabling is about 6 ps narrower than the following ones (105 ps against 111 ps in the enable run of the results). This is the history of the slow corrector nodes, which have been idle, and it is not a runt (the pulse reaches the full supply).

## Duty-cycle corrector

Each of the two corrector stages is an inverter of 12 fins per side with a 28 fF load on its output and five binary legs on each side. A leg is a one-fin input device at 20 nm in series with a one-fin switch of long channel (2 um for NMOS, 1.25 um for PMOS), repeated 1, 2, 4, 8 or 16 times. The long switch sets the leg current to a few microamps, so that the 31 legs together add about 0.6 of the main inverter's drive. That ratio sets the ratio of the first step to the range. Since the edge delay goes as 1/(1 + x) for an added drive x, the first step is the range times (1 + x)/31, and x must stay well below 1 to meet a 0.4 % step with a 6 % range. The 28 fF load then sets the size of the range.

A single stage with the same range needed an edge so slow that it did not settle within a half period, so the range is split between two stages. A positive code (TRIM5 = 1) turns on the pull-down legs of the first stage and the pull-up legs of the second, which both advance the rising edge of CLKOUT and lengthen the high time. A negative code (TRIM5 = 0) turns on the other two sets. The magnitude is the plain binary value of TRIM4..TRIM0, so code 0 can be written with either sign.

| Code | TRIM5 | TRIM4..0 | Legs on |
|---|---|---|---|
| +31 | 1 | 11111 | stage 1 pull-down, stage 2 pull-up, all |
| +1 | 1 | 00001 | stage 1 pull-down, stage 2 pull-up, weight 1 |
| 0 | x | 00000 | none |
| -1 | 0 | 00001 | stage 1 pull-up, stage 2 pull-down, weight 1 |
| -31 | 0 | 11111 | stage 1 pull-up, stage 2 pull-down, all |

Note that with a non-zero code the duty does not reach its final value at once after the clock starts. With code +16 the period that starts at 1.25 ns has 52.4 %, the one at 2.14 ns 53.4 %, and the duty settles at 53.66 % from 3.5 ns (the code +16 run at tt of the results below, read with `devmeasure.py duty` and `--start 1.24n --stop 1.48n`, `--start 2.13n --stop 2.37n` and `--start 3.5n`), while code 0 is within 0.1 % of its final duty from the second period on (the same reading of the code 0 run). The slow part is most likely the charge in the channels of the long switches, which moves through their own resistance. It is far shorter than the detector's settling, but a bench must run at least 5 ns before it measures a trimmed duty.

The corrector also amplifies a duty error at its input by about 1.4, because its slow nodes do not fully settle between edges. With code 0, CKC at 46.6 % and 52.6 % gives CLKOUT at 45.8 % and 54.1 % (tt runs of the trim settings with DUTY=0.47 and 0.53 and TSTOP=3n, 42 s and 45 s of CPU, read with the CLKOUT and CKC duty commands of the results below and `--until 3n`).

## Driver

The last inverter has 56 NMOS and 72 PMOS fins (4 fingers), driven by a 9/12-fin inverter. It was first sized at 36/48 fins, whose edges were too slow at ss, so it was enlarged by half. The edge times of that first sizing were removed, because the script that measured them was not kept. The edges are now about 14 ps into 52 fF at tt (results below).

## Duty detector

The true input of the detector is taken from CLKOUT itself, after the driver, through the first filter resistor. The complement is made by a 5/4-fin inverter on CLKOUT that drives only its filter. Its NMOS is made a little stronger than its PMOS so that the averages of CLKOUT and CLKOUTB sum to close to VDD. Each of the two signals is averaged by two RC sections (100 kΩ and 20 fF, then 250 kΩ and 20 fF). The 100 kΩ keeps the filter current below 4 uA, which does not disturb the edges of CLKOUT or of the complement inverter.

The filter poles are at 7.7 ns and 1.3 ns (tt passives). The first section alone leaves a ripple of VDD·D(1−D)·T/(R1C1), about 19 mV peak to peak at 4.5 GHz, and the second section divides it by 2π·4.5 GHz·R2C2 = 141, which leaves 0.14 mV. On the difference of the two filters that is 0.28 mV, or 0.02 % of duty against the 0.1 % wanted, because 1 % of duty moves the difference by 14 mV. The ripple measured in the detector runs of the results is 0.11 mV on one filter and 0.21 mV on the difference.

The settling rules follow from the slow pole, taken at the ss passives (rspread 1.15 and cspread 1.10 make it 9.7 ns):

| Event | Wait before DHI is trusted | Reason |
|---|---|---|
| CLKEN rises | 8 REF cycles | the filters start at 0 V and VDD while the clock is gated, an error worth 50 % of duty, and 80 ns is 8 time constants at ss |
| TRIM changes | 6 REF cycles | a full-range step of 15 % (code −31 to +31 at tt, given as 13 % before, which the range rows do not give) settles to 0.03 % in 60 ns at ss |

CHOP selects which filter goes to which comparator input, through transmission gates of 2 fins. The comparator is a StrongARM latch with an NMOS input pair (4 fins, 40 nm), clocked by REF through two inverters, followed by a NAND SR latch and an output inverter. The latch evaluates while REF is high, and the SR latch holds the decision while the StrongARM is reset.

| CHOP | DHI = 1 means |
|---|---|
| 0 | duty of CLKOUT above 50 % |
| 1 | duty of CLKOUT below 50 % |

The logic averages the two codes found with CHOP = 0 and CHOP = 1, which removes the comparator's offset. It does not remove the detector's own systematic error, which comes from the complement inverter and from the difference between the average of CLKOUT and its duty at the 50 % crossings. The detector balances (average of CLKOUT equal to that of CLKOUTB) at a CLKOUT duty of about 49.7 % at tt. This was found by interpolating linearly between the code −1 and code 0 runs at tt of the results below, where the averages of CLKOUT and CLKOUTB over the last seven periods differ by −0.28 % and +0.47 % of VDD (`devmeasure.py mean` of CLKOUT minus CLKOUTB) at 49.60 % and 49.97 % of duty.

## Results

All figures come from transient runs of the schematic transistors with design/outbuf_tb.sp, CKC from a 20 ps PWL through a 6-fin inverter, 50 fF on CLKOUT, a maximum step of 0.5 ps (1 ps in the detector runs) and the duty taken at the 50 % crossings over the last seven periods. Each run is one `design/devrun.py` run of the deck, and each figure is printed by `design/devmeasure.py` from the deck's wrdata file. The CPU time is that of the one ngspice run, single-threaded. A run of code 0 at tt with half the step (STEP=0.25p, 147 s of CPU) gives 49.97 % and edges of 13.7 and 13.5 ps, the same as at 0.5 ps. The step check given here before was run before the driver was enlarged, and its figure was removed because its script was not kept.

The deck takes its settings through `--set`: DUTY (the CKC duty parameter), TON and TOFF (CLKEN edges), TREF (first REF rising edge), TSTOP, STEP, CHOP, T0 to T5 (the TRIM bits) and PRESET_T and PRESET_C (the filter start values as fractions of VDD, 0 and 1 for a gated start).

The trim runs last 6 ns with CLKEN raised at 0.3 ns, CKC at 49.6 % (duty parameter 0.5) and REF held low (its first edge at 20 ns, after the run). Code +16 at tt, for example, is run and measured with:

```
build/venv/bin/python design/devrun.py design/outbuf_tb.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.5 --set TON=0.3n --set TOFF=10n --set TREF=20n --set TSTOP=6n --set STEP=0.5p \
    --set CHOP=0 --set PRESET_T=0 --set PRESET_C=1 \
    --set T5=1 --set T4=1 --set T3=0 --set T2=0 --set T1=0 --set T0=0 --folder build/runs/outbuf-tt-p16
F=build/runs/outbuf-tt-p16/outbuf_tb.txt
M="build/venv/bin/python design/devmeasure.py --corner tt --until 6n"
$M duty $F --signal clkout --periods 7                  # duty_pct, CLKOUT
$M duty $F --signal ckc --periods 7                     # duty_pct, CKC
$M edges $F --signal clkout --periods 7                 # rise_ps, fall_ps (20 to 80 %)
$M power $F --signal ivdd --periods 8 --clock clkout    # power_uw, block supply
$M delay $F --signal ckc --to clkout --periods 7 --clock clkout   # delay_ps, rising edges
$M mean $F --signal clkout --minus clkoutb --periods 7 --clock clkout   # mean_pct_vdd
```

The other codes set T5 (1 for a positive code) and T4 to T0 (the magnitude), and the ss and ff runs change `--corner` in both commands. Every figure below was recomputed this way and agrees with the value these notes gave before within its last digit (the negative range reads −7.79 % against −7.78 %).

| Quantity | Result (tt) | Run settings | CPU |
|---|---|---|---|
| CLKOUT duty, code −31 | 42.19 % | TRIM −31 | 66 s |
| CLKOUT duty, code −16 | 45.92 % | TRIM −16 | 82 s |
| CLKOUT duty, code −15 | 45.73 % | TRIM −15 | 75 s |
| CLKOUT duty, code −1 | 49.60 % | TRIM −1 | 82 s |
| CLKOUT duty, code 0 | 49.97 % | TRIM 0 | 71 s |
| CLKOUT duty, code +1 | 50.32 % | TRIM +1 | 70 s |
| CLKOUT duty, code +15 | 53.88 % | TRIM +15 | 93 s |
| CLKOUT duty, code +16 | 53.66 % | TRIM +16 | 85 s |
| CLKOUT duty, code +31 | 57.13 % | TRIM +31 | 88 s |
| Range | −7.79 % and +7.16 % | codes ±31 against 0 | |
| Step from code 0 | −0.37 % and +0.35 % | codes ±1 against 0 | |
| CLKOUT 20-80 % rise and fall | 13.7 ps and 13.5 ps | TRIM 0 | 71 s |
| Block power, 50 fF load included | 0.31 mW | TRIM 0, supply current over 8 periods | 71 s |
| CKC to CLKOUT delay, rising edges | 120 ps | TRIM 0 | 71 s |

The range and step rows are differences of the duty rows. The CPU times are those of this round's runs, taken while the machine was shared with other runs, and are higher than the 57 to 72 s given before.

The enable run raises CLKEN at 0.570 ns, 9 ps before a falling edge of CKC, and lowers it at 1.842 ns (TRIM 0, 2.5 ns, 35 s of CPU). The times are the 50 % crossings of CLKEN at the block, which come 31 and 29 ps after the TON and TOFF of the bench's source. The run and its figures are:

```
build/venv/bin/python design/devrun.py design/outbuf_tb.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.5 --set TON=0.539n --set TOFF=1.813n --set TREF=20n --set TSTOP=2.5n --set STEP=0.5p \
    --set CHOP=0 --set PRESET_T=0 --set PRESET_C=1 \
    --set T5=0 --set T4=0 --set T3=0 --set T2=0 --set T1=0 --set T0=0 --folder build/runs/outbuf-enable
F=build/runs/outbuf-enable/outbuf_tb.txt
M="build/venv/bin/python design/devmeasure.py --corner tt --until 2.5n"
$M pulses $F --signal clken                             # first_rise_ns, last_fall_ns of CLKEN
$M pulses $F --signal ckc --start 0.4n --stop 0.7n      # CKC edges around CLKEN
$M pulses $F --signal clkout                            # first_rise_ns, pulses, full_swing, widths_ps
$M peak $F --signal clkout --start 0.1n --stop 0.9n     # peak_mv before the clock starts
$M peak $F --signal clkout --start 2.35n                # peak_mv after it stops
```

| Enable check | Result |
|---|---|
| First CLKOUT rising edge | 1.038 ns, two CKC cycles after CLKEN |
| Pulses | 6, each crossing 10 %, 50 % and 90 % of VDD |
| Pulse widths at 50 % | 104.8 ps for the first, then 110.7 to 111.0 ps, 109.9 ps for the last |
| Last CLKOUT falling edge | 2.254 ns, 0.41 ns after CLKEN falls |
| CLKOUT while disabled | below 0.2 mV (from 0.1 to 0.9 ns and from 2.35 ns to the end) |

These agree with the figures given before, except the CLKEN edge, which was given as 0.568 ns and 11 ps before the CKC edge. A first run of this round with TON=0.568n put CLKEN 18 ps after that CKC edge, so the clock started one CKC cycle later and gave five pulses. The start-up of the run itself moves CLKOUT by up to 33 mV before 0.1 ns, so that time is left out of the disabled check.

The detector runs last 36.5 ns with CLKEN high from the start, REF rising at 5, 15, 25 and 35 ns, a 1 ps step and the filters preset by `.ic` near their settled values (FT at 0.489 and FC at 0.505 of VDD for 49 %, FT at 0.509 and FC at 0.485 for 51 %). The first decision is not counted (see the design failures). The CKC duty parameter was 0.4928 and 0.5074. The filter difference is given at each REF edge, and DHI 0.5 ns after it. The first run of the table is run and measured as below, and the others change DUTY, PRESET_T, PRESET_C and CHOP.

```
build/venv/bin/python design/devrun.py design/outbuf_tb.sp --corner tt --cells 'outbuf_*' \
    --set DUTY=0.4928 --set TON=1p --set TOFF=40n --set TREF=5n --set TSTOP=36.5n --set STEP=1p \
    --set CHOP=0 --set PRESET_T=0.489 --set PRESET_C=0.505 \
    --set T5=0 --set T4=0 --set T3=0 --set T2=0 --set T1=0 --set T0=0 --folder build/runs/outbuf-det49-chop0
F=build/runs/outbuf-det49-chop0/outbuf_tb.txt
M="build/venv/bin/python design/devmeasure.py --corner tt --until 36.5n"
$M duty $F --signal clkout --periods 7                          # duty_pct
$M sample $F --signal dhi --at 15.5n,25.5n,35.5n                # DHI (mV)
$M sample $F --signal ft --minus fc --at 5n,15n,25n,35n         # FT - FC (mV)
$M delay $F --signal ref --to dhi --to-edge rise --within 1n    # delay_ps, REF pin to DHI (51 %, CHOP 0)
$M ripple $F --signal ft --start 32n --stop 35n                 # ripple_pp_mv, one filter
$M ripple $F --signal ft --minus fc --start 32n --stop 35n      # ripple_pp_mv, difference
```

| CLKOUT duty | CHOP | DHI at 15, 25, 35 ns | FT − FC at 15, 25, 35 ns | CPU |
|---|---|---|---|---|
| 48.99 % | 0 | 0, 0, 0 | −18.0, −11.3, −9.4 mV | 283 s |
| 50.99 % | 0 | 1, 1, 1 | +9.5, +16.6, +18.6 mV | 271 s |
| 48.99 % | 1 | 1, 1, 1 | −18.0, −11.3, −9.4 mV | 273 s |
| 50.99 % | 1 | 0, 0, 0 | +9.5, +16.6, +18.6 mV | 278 s |

Each figure agrees with the value given before within its last digit (the difference at 25 ns for 51 % reads +16.6 mV against +16.5 mV). In the 51 % run with CHOP = 0, DHI rises 71 ps after the REF rising edge at the block's REF pin (it falls 61 ps after the edge at 5 ns, where it starts from the high state). The ripple on one filter output is 0.11 mV peak to peak, and on the difference 0.21 mV, measured between 32 and 35 ns with the slow settling removed by a quadratic fit, in every one of the four runs. Over 13.5 periods the fit is not quite orthogonal to the ripple, and a test of the script with a known ripple over 13 periods reads about 6 % high.

The slow and fast corners were run once each, with the same 6 ns trim runs and the same commands with `--corner ss` or `--corner ff` (ss is the SS models at 0.665 V and 125 C, ff the FF models at 0.735 V and −40 C). Every figure agrees with the value given before within its last digit.

| Quantity | ss | ff |
|---|---|---|
| CKC duty | 49.73 % | 49.58 % |
| CLKOUT duty, code −31 | 37.98 % | 43.60 % |
| CLKOUT duty, code 0 | 59.00 % | 49.69 % |
| CLKOUT duty, code +31 | 79.06 % | 55.34 % |
| 20-80 % rise and fall, code 0 | 22.4 ps and 21.4 ps | 8.8 ps and 9.1 ps |
| 20-80 % rise and fall, code +31 | 25.3 ps and 27.1 ps | 8.8 ps and 9.1 ps |
| Block power, code 0 | 0.27 mW | 0.33 mW |
| CPU, codes −31, 0, +31 | 83 s, 76 s, 81 s | 91 s, 89 s, 88 s |

At ff the range is short of 6 % on the positive side (+5.65 %). At ss the untrimmed duty is off by 9 %, which is the open problem described under design failures.

The trim is not monotonic at the MSB. Code +15 gives 53.88 % and +16 gives 53.66 %, and the same holds on the negative side (45.73 % and 45.92 %). Codes other than 0, ±1, ±15, ±16 and ±31 were not simulated, so the other binary transitions are not known yet.


## Design failures

The figures measured on earlier versions of the block were removed from this section, because the scripts that measured them were not kept.

**Legs far too strong.** The first corrector had a 6-fin main inverter, leg switches of 400 nm and 250 nm and a 15 fF load, and code +31 moved the duty by far more than the range wanted. The switches were made longer and the main inverter and load larger over three more trials. The second of them still had too large a first step, and the last is the present design (0.35 % and a range above 6 % at tt, see the results).

**Complement inverter loaded by the filter.** With 10 kΩ as the first filter resistor, the 2-fin complement inverter sourced tens of microamps into the filter, and the duty of CLKOUTB moved away from the complement of CLKOUT's. The first resistor was raised to 100 kΩ and the capacitors reduced to keep the time constants.

**Operating point did not converge.** With some trim codes (for example +1 and −1) the DC operating point failed in gmin and source stepping. The bench therefore starts the transient from zero with `uic`, with the filter nodes set by `.ic`. The cause inside the block was not found in this round.

**Trimmed duty read too early.** The first code sweep ran for 2.5 ns and read the duty of code +16 well below its settled value. The sweeps now run for 6 ns (see the corrector section). Read again from the code +16 run at tt over the last seven periods before 2.5 ns (`devmeasure.py duty` with `--stop 2.5n --periods 7`), the duty is 52.26 %, against 53.66 % settled. These notes gave 53.2 % for that early reading before, which the committed deck and script do not reproduce.

**Detector preset disturbed by the start.** In the detector runs the filters are preset near their settled values, but the clock is gated for the first two CKC cycles of the run and the circuit starts from zero, so at the first decision (5 ns) the difference is still about 30 mV off (−39.8 mV against −9.4 mV at 35 ns in the 49 % runs, −13.5 mV against +18.6 mV in the 51 % runs, from the FT − FC samples above). The decisions from 15 ns on are counted. By then the difference has the sign of its settled value, although it is still settling (see the detector table).

**Large duty error at the slow corner (open).** At ss the untrimmed CLKOUT duty is 59.0 % for CKC at 49.7 %, and the trim spans 38.0 % to 79.1 %, so the step there is far above 0.4 %. We first suspected the gate, which drives the 86 fins of gate on the first corrector input (main inverter and all 31 legs) through a stack of two 8-fin PMOS. A run at ss with the gate made three times larger gave a duty further from 50 % (its figure was removed, because the modified deck and its script were not kept), so the error comes from the corrector stages themselves. Their 28 fF nodes are slow enough at ss that the duty depends strongly on the input edges and no longer settles within a half period. This is not fixed yet. The next step is faster corrector nodes (smaller load with relatively stronger legs, or more stages each with a smaller share of the range), with the range and step checked at ss before tt.

**Trim not monotonic at the MSB (open).** Per unit of weight the small legs move the duty more than the large ones (0.35 % for the weight-1 leg, 0.26 % per unit for the legs of weight 1 to 8 together, 0.23 % per unit for the weight-16 leg, from the code +1, +15 and +16 rows of the results against code 0). The weight-16 leg is therefore weaker than the other four legs together, and the step from 15 to 16 goes the wrong way by about 0.2 %. A binary search that crosses this point can settle one code off on either side of it. The cause of the lower efficiency of the large legs was not found in this round. The next step is to measure every leg alone and set the multiplicities from the result (about 18 for the largest leg), or to make the two upper bits thermometer-coded.

