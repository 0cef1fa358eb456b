# Output buffer

The output buffer takes the combined clock CKC, gates it with CLKEN, corrects its duty cycle with the 6-bit TRIM code and drives CLKOUT into 50 fF plus 2 fF of wire. A duty detector averages CLKOUT and its complement and compares them once per REF cycle, so the logic can search TRIM for the code at which DHI changes. The block is `outbuf` in blocks/outbuf.sp, built from the `outbuf_*` cells.

CKC passes through six inversions to CLKOUT (input inverter, gate, two corrector stages and two driver stages), so CLKOUT is in phase with CKC, about 120 ps later at tt.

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

CLKEN is asynchronous to CKC, so it is retimed by two flip-flops clocked on the falling edge of CKC (rising edge of CKCB, the output of the input inverter). The gate is a NOR of CKCB and the inverted enable, which gives CKC AND EN. The enable only changes a flip-flop delay after CKC falls, while CKCB is high and holds the NOR output low, so neither edge of CLKEN can cut a pulse short. CLKOUT is low while the clock is disabled. The clock starts or stops two to three CKC cycles (about 0.5 ns) after CLKEN changes.

The first pulse after enabling is about 6 ps narrower than the following ones (105 ps against 111 ps in the run below). This is the history of the slow corrector nodes, which have been idle, and it is not a runt (the pulse reaches the full supply).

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

Note that with a non-zero code the duty does not reach its final value at once after the clock starts. With code +16 it reads 52.4 % at 1.25 ns, 53.4 % at 2.1 ns and settles at 53.66 % from 3.5 ns, while code 0 is settled from the second pulse. The slow part is most likely the charge in the channels of the long switches, which moves through their own resistance. It is far shorter than the detector's settling, but a bench must run at least 5 ns before it measures a trimmed duty.

The corrector also amplifies a duty error at its input by about 1.4, because its slow nodes do not fully settle between edges. With code 0, CKC at 46.6 % and 52.6 % gives CLKOUT at 45.8 % and 54.1 % (3 ns runs, 25 s and 27 s of CPU).

## Driver

The last inverter has 56 NMOS and 72 PMOS fins (4 fingers), driven by a 9/12-fin inverter. It was first sized at 36/48 fins, which gave 19 ps edges at tt but 31 ps at ss, so it was enlarged by half. The edges are now about 14 ps into 52 fF at tt.

## Duty detector

The true input of the detector is taken from CLKOUT itself, after the driver, through the first filter resistor. The complement is made by a 5/4-fin inverter on CLKOUT that drives only its filter. Its NMOS is made a little stronger than its PMOS so that the averages of CLKOUT and CLKOUTB sum to close to VDD. Each of the two signals is averaged by two RC sections (100 kΩ and 20 fF, then 250 kΩ and 20 fF). The 100 kΩ keeps the filter current below 4 uA, which does not disturb the edges of CLKOUT or of the complement inverter.

The filter poles are at 7.7 ns and 1.3 ns (tt passives). The first section alone leaves a ripple of VDD·D(1−D)·T/(R1C1), about 19 mV peak to peak at 4.5 GHz, and the second section divides it by 2π·4.5 GHz·R2C2 = 141, which leaves 0.14 mV. On the difference of the two filters that is 0.28 mV, or 0.02 % of duty against the 0.1 % wanted, because 1 % of duty moves the difference by 14 mV. The ripple measured in the detector runs is 0.11 mV on one filter and 0.21 mV on the difference.

The settling rules follow from the slow pole, taken at the ss passives (rspread 1.15 and cspread 1.10 make it 9.7 ns):

| Event | Wait before DHI is trusted | Reason |
|---|---|---|
| CLKEN rises | 8 REF cycles | the filters start at 0 V and VDD while the clock is gated, an error worth 50 % of duty, and 80 ns is 8 time constants at ss |
| TRIM changes | 6 REF cycles | a full-range step of 13 % settles to 0.03 % in 60 ns at ss |

CHOP selects which filter goes to which comparator input, through transmission gates of 2 fins. The comparator is a StrongARM latch with an NMOS input pair (4 fins, 40 nm), clocked by REF through two inverters, followed by a NAND SR latch and an output inverter. The latch evaluates while REF is high, and the SR latch holds the decision while the StrongARM is reset.

| CHOP | DHI = 1 means |
|---|---|
| 0 | duty of CLKOUT above 50 % |
| 1 | duty of CLKOUT below 50 % |

The logic averages the two codes found with CHOP = 0 and CHOP = 1, which removes the comparator's offset. It does not remove the detector's own systematic error, which comes from the complement inverter and from the difference between the average of CLKOUT and its duty at the 50 % crossings. The detector balances (average of CLKOUT equal to that of CLKOUTB) at a CLKOUT duty of about 49.7 % at tt. This was found by interpolating the waveform averages of the code −1 and code 0 runs (the difference of the averages is −0.28 % and +0.46 % of VDD there).

## Results

All figures come from transient runs of the schematic transistors with benches/outbuf_tb.sp, CKC from a 20 ps PWL through a 6-fin inverter, 50 fF on CLKOUT, a maximum step of 0.5 ps (1 ps in the detector runs) and the duty taken at the 50 % crossings over the last seven periods. A check at 0.25 ps step, run before the driver was enlarged, gave the same duty (50.39 %) and edges as at 0.5 ps.

The deck takes its settings through `--set`: DUTY (the CKC duty parameter), TON and TOFF (CLKEN edges), TREF (first REF rising edge), TSTOP, STEP, CHOP, T0 to T5 (the TRIM bits) and PRESET_T and PRESET_C (the filter start values as fractions of VDD, 0 and 1 for a gated start).

The trim runs last 6 ns with CLKEN raised at 0.3 ns and CKC at 49.6 % (duty parameter 0.5). The CPU time is that of the one ngspice run, single-threaded.

| Quantity | Result (tt) | Run settings | CPU |
|---|---|---|---|
| CLKOUT duty, code −31 | 42.19 % | TRIM −31 | 62 s |
| CLKOUT duty, code −16 | 45.92 % | TRIM −16 | 69 s |
| CLKOUT duty, code −15 | 45.73 % | TRIM −15 | 62 s |
| CLKOUT duty, code −1 | 49.60 % | TRIM −1 | 72 s |
| CLKOUT duty, code 0 | 49.97 % | TRIM 0 | 57 s |
| CLKOUT duty, code +1 | 50.32 % | TRIM +1 | 69 s |
| CLKOUT duty, code +15 | 53.88 % | TRIM +15 | 62 s |
| CLKOUT duty, code +16 | 53.66 % | TRIM +16 | 66 s |
| CLKOUT duty, code +31 | 57.13 % | TRIM +31 | 58 s |
| Range | −7.78 % and +7.16 % | codes ±31 against 0 | |
| Step from code 0 | −0.37 % and +0.35 % | codes ±1 against 0 | |
| CLKOUT 20-80 % rise and fall | 13.7 ps and 13.5 ps | TRIM 0 | 57 s |
| Block power, 50 fF load included | 0.31 mW | TRIM 0, supply current over 8 periods | 57 s |
| CKC to CLKOUT delay, rising edges | 120 ps | TRIM 0 | 57 s |

The enable run raises CLKEN at 0.568 ns, 11 ps before a falling edge of CKC, and lowers it at 1.842 ns (TRIM 0, 2.5 ns, 27 s of CPU).

| Enable check | Result |
|---|---|
| First CLKOUT rising edge | 1.038 ns, two CKC cycles after CLKEN |
| Pulses | 6, each crossing 10 %, 50 % and 90 % of VDD |
| Pulse widths at 50 % | 104.8 ps for the first, then 110.7 to 111.0 ps, 109.9 ps for the last |
| CLKOUT while disabled | below 0.2 mV |

The detector runs last 36.5 ns with CLKEN high from the start, REF rising at 5, 15, 25 and 35 ns, a 1 ps step and the filters preset by `.ic` near their settled values (FT at 0.489 and FC at 0.505 of VDD for 49 %, FT at 0.509 and FC at 0.485 for 51 %). The first decision is not counted (see the design failures). The CKC duty parameter was 0.4928 and 0.5074. The filter difference is given at each REF edge.

| CLKOUT duty | CHOP | DHI at 15, 25, 35 ns | FT − FC at 15, 25, 35 ns | CPU |
|---|---|---|---|---|
| 48.99 % | 0 | 0, 0, 0 | −18.0, −11.3, −9.4 mV | 212 s |
| 50.99 % | 0 | 1, 1, 1 | +9.5, +16.5, +18.6 mV | 210 s |
| 48.99 % | 1 | 1, 1, 1 | −18.0, −11.3, −9.4 mV | 192 s |
| 50.99 % | 1 | 0, 0, 0 | +9.5, +16.5, +18.6 mV | 182 s |

DHI rises 71 ps after the REF edge at the bench input. The ripple on one filter output is 0.11 mV peak to peak, and on the difference 0.21 mV, measured between 32 and 35 ns with the slow settling removed by a quadratic fit.

The slow and fast corners were run once each, with the same 6 ns trim runs (ss is the SS models at 0.665 V and 125 C, ff the FF models at 0.735 V and −40 C).

| Quantity | ss | ff |
|---|---|---|
| CKC duty | 49.73 % | 49.58 % |
| CLKOUT duty, code −31 | 37.98 % | 43.60 % |
| CLKOUT duty, code 0 | 58.99 % | 49.69 % |
| CLKOUT duty, code +31 | 79.06 % | 55.34 % |
| 20-80 % rise and fall, code 0 | 22.4 ps and 21.4 ps | 8.8 ps and 9.1 ps |
| 20-80 % rise and fall, code +31 | 25.3 ps and 27.1 ps | 8.8 ps and 9.1 ps |
| Block power, code 0 | 0.27 mW | 0.33 mW |
| CPU, codes −31, 0, +31 | 66 s, 74 s, 67 s | 74 s, 68 s, 75 s |

At ff the range is short of 6 % on the positive side (+5.65 %). At ss the untrimmed duty is off by 9 %, which is the open problem described under design failures.

The trim is not monotonic at the MSB. Code +15 gives 53.88 % and +16 gives 53.66 %, and the same holds on the negative side (45.73 % and 45.92 %). Codes other than 0, ±1, ±15, ±16 and ±31 were not simulated, so the other binary transitions are not known yet.


## Design failures

**Legs far too strong.** The first corrector had a 6-fin main inverter, leg switches of 400 nm and 250 nm and a 15 fF load. Code +31 gave 75 % duty against 50.5 % at code 0. The switches were made longer and the main inverter and load larger over three more trials. The second of them still had a first step of 0.63 %, and the last gave 0.35 % with a range above 6 %.

**Complement inverter loaded by the filter.** With 10 kΩ as the first filter resistor, the 2-fin complement inverter sourced up to 35 uA into the filter, and CLKOUTB ran at 55 % duty while CLKOUT was at 50 %. The first resistor was raised to 100 kΩ and the capacitors reduced to keep the time constants.

**Operating point did not converge.** With some trim codes (for example +1 and −1) the DC operating point failed in gmin and source stepping. The bench therefore starts the transient from zero with `uic`, with the filter nodes set by `.ic`. The cause inside the block was not found in this round.

**Trimmed duty read too early.** The first code sweep ran for 2.5 ns and read the duty of code +16 as 53.2 %, while the same design settled near 54 %. The sweeps now run for 6 ns (see the corrector section).

**Detector preset disturbed by the start.** In the detector runs the filters are preset near their settled values, but the clock is gated for the first two CKC cycles of the run and the circuit starts from zero, so at the first decision (5 ns) the difference is still up to 30 mV off. The decisions from 15 ns on are counted. By then the difference has the sign of its settled value, although it is still settling (see the detector table).

**Large duty error at the slow corner (open).** At ss the untrimmed CLKOUT duty is 59.0 % for CKC at 49.7 %, and the trim spans 38.0 % to 79.1 %, so the step there is far above 0.4 %. We first suspected the gate, which drives the 86 fins of gate on the first corrector input (main inverter and all 31 legs) through a stack of two 8-fin PMOS. A run at ss with the gate made three times larger gave 64.3 %, which is worse, so the error comes from the corrector stages themselves. Their 28 fF nodes are slow enough at ss that the duty depends strongly on the input edges and no longer settles within a half period. This is not fixed yet. The next step is faster corrector nodes (smaller load with relatively stronger legs, or more stages each with a smaller share of the range), with the range and step checked at ss before tt.

**Trim not monotonic at the MSB (open).** Per unit of weight the small legs move the duty more than the large ones (0.35 % for the weight-1 leg, 0.26 % per unit for the legs of weight 1 to 8 together, 0.23 % per unit for the weight-16 leg). The weight-16 leg is therefore weaker than the other four legs together, and the step from 15 to 16 goes the wrong way by about 0.2 %. A binary search that crosses this point can settle one code off on either side of it. The cause of the lower efficiency of the large legs was not found in this round. The next step is to measure every leg alone and set the multiplicities from the result (about 18 for the largest leg), or to make the two upper bits thermometer-coded.

