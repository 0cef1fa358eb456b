# Duty bench

The duty bench (benches/duty/duty.py with its deck duty_tb.sp) holds the duty-cycle rows duty_cycle, duty_cycle_stretch and duty_cycle_wire2x. It runs the nine tap buffers, the combiner and the output buffer on schematic transistors at 4.5 GHz, with CLKOUT into its 50 fF, over three mismatch seeds. For each seed it runs the logic's trim search (offset-binary successive approximation, once with CHOP low and once with CHOP high, the two end codes averaged) with one comparator decision per code, and then measures the duty of CLKOUT at the code the logic would apply. Sign-off runs it at tt, ss and ff, and once more at each corner with every wire load doubled (wire = 2).

## Circuit

Nine pulse sources at 500 MHz feed the nine `ring_tap` buffers through `bench_drv` (two kit inverters), so each tap buffer sees a real edge from a real source impedance. Tap k rises k/18 of a ring period after tap 0 for even k and (k+9)/18 for odd k, as the nodes of the inverting ring do. Each tap output carries its 1 fF wire, CKC its 0.15 fF, CLKOUT the 50 fF load and DHI one logic input (1 fF). The combiner, the output buffer and the tap buffers each have their own supply, so that their power is read apart. CLKEN rises through a bench driver 0.1 ns into the first run, so the clock starts through the enable as it does on the chip. TRIM and CHOP are static inputs, and TRIM changes through a 20 ps edge.

The taps are fed from ideal phases rather than from the ring itself. A ring would have to be brought to 500 MHz at each corner (a band and a VCTRL picked by a search of its own) and would add its bias and nine stages to every run: the ring with its taps alone costs 1.3 to 3 CPU-s a nanosecond (kit notes), against about 3 for these runs. The ideal phases cost nothing and keep the runs periodic from t = 0, which the restarts below rely on. What they leave out is the ring's own share of the duty error: the falling and rising stage delays differ (109.7 ps and 115.9 ps on the one-stage mismatch bench at ss, ring notes), and with equal phases the tap buffers see no such difference. The ring's stage edges are also slower than the driver's. The ring's share is therefore not in these figures, and how many codes of the range left after trim (below) it takes has not been measured.

## Mismatch

Every transistor under the tap buffers, the combiner and the output buffer (313 devices) gets a threshold offset, as delvtrand, of 25 mV/sqrt(fins) sigma. The offsets are drawn in sorted device order from the named seeds 4501, 4502 and 4503 (numpy's default generator, benches/lib/mismatch.py, shared with the spacing bench), so a redrawn cell that lists its devices in another order keeps each device's offset and applied with `alter` before each run, the same for every run of a seed. The bench drivers carry no mismatch.

## Search and decisions

Devices are silent in transient, so the 16 comparator samples that the logic takes for each decision would all be equal, and one comparator decision per code gives the same search. Each decision needs the detector's averaging nodes at the value they settle to at that code, 60 ns or more after the code change on the chip. The bench gets there in two steps for every code.

1. **Code run.** CLKOUT runs at the code for two ring periods, and until its duty has settled (below). The first code of a seed (code 0) starts from a stopped clock. Every other code starts from the settled end state of the nearest code already run, with TRIM changed at the start through the real decoder, so each run also shows the code change. The settled average of each filter node is the mean of the waveform that drives it (CLKOUT or its complement) over the last ring period, because the RC filter has no DC load. The ripple of each node at the last point is taken from the run itself, as its difference from a straight line fitted over that period.
2. **Decision run.** The circuit is restarted at the end state of the code run (every circuit node held by .ic at its value at a whole ring period, so the phase sources line up), with the four filter nodes set to their settled values and the nodes behind the chopper (INP, INN, CHOPB) left to the operating point, so that they follow the preset and the CHOP of the decision. REF rises 50 ps later through a bench driver, the comparator decides, and DHI is read over the last 0.1 ns of the 0.5 ns run. A DHI that is not within 10 % of a rail fails the bench.

The code run ends when its duty over the last nine CKC periods (one ring period, one pulse from each tap pair) differs by less than 0.02 % from the same nine pulses half a ring period earlier. Otherwise it runs one more ring period from its end state, at most four times. A change of 16 codes at tt took one more period (0.12 % between the two windows at 4 ns, 0.005 % at 6 ns), and changes of one or two codes none. The worst remaining difference is printed as settle_pct. The difference between the filter nodes seen at the REF edge and their preset is printed as preset_error_mv, which checks that the restart holds the preset (0.07 to 0.27 mV, against about 14 mV for 1 % of duty).

The search follows rtl/ecpll_trim.sv. The first trial is code 0 (offset-binary 32); a decision that the duty is above 50 % (DHI high with CHOP low, DHI low with CHOP high) rejects the trial bit, and after six decisions the result is the end code. A polarity that ends at 0 or 63 is saturated: the logic then applies code −31 or +31 (the first polarity's end first) and sets TRIM_FAIL, and the bench does the same and prints trim_fail. Otherwise the applied code is the mean of the two end codes, rounded half up. The duty after trim is measured at that code. These rules are tested against known duty laws in tests/test_duty.py.

The code and decision runs take a 2 ps step. At tt the duty of a code reads about 0.13 % lower at 2 ps than at 0.5 ps (seed 4501: code 0 at 53.107, 53.227 and 53.244 % at 2, 1 and 0.5 ps, code −13 at 49.317, 49.441 and 49.456 %), and the difference of the detector's two averages moves with it (48.12, 49.51 and 49.66 mV at code 0, −5.06, −3.35 and −3.15 mV at code −13), which is about 0.12 % of duty at 14 mV a percent. Both the decisions and the duty are therefore read on the same waveform, and the search at 2 ps should end within a few hundredths of a percent of where a 0.5 ps search would, besides the quantization. A 0.5 ps reading of the code found at 2 ps is not consistent with that search: it gave 0.543 % at tt against 0.683 % (run of fe774b3), and the bench does not use it. A whole search at 0.5 ps was not run, because it costs about three times the CPU. At ss and ff the 2 ps and 0.5 ps readings of the applied code differed by 0.05 % or less in that run. These step checks were runs of the bench's own code and decks from a scratch script that is not kept.

## Figures

| Figure | Meaning |
|---|---|
| duty_error_pct | \|duty − 50 %\| after trim, worst seed (rows duty_cycle and duty_cycle_wire2x) |
| duty_before_pct_sSEED, duty_before_error_pct | duty at code 0 for each seed, and the worst error |
| duty_after_pct_sSEED | duty at the applied code |
| code_chop0_sSEED, code_chop1_sSEED, code_final_sSEED | signed end codes of the two polarities and the applied code |
| trim_fail_sSEED, trim_fail | 1 where a polarity saturated |
| range_left_codes_sSEED, range_left_codes | codes from the applied code to the end of the range |
| ckc_duty_pct_sSEED | duty of CKC at code 0 |
| detector_balance_pct_sSEED, detector_error_pct | CLKOUT duty at which the averages of CLKOUT and its complement are equal, interpolated between the two nearest codes run, and its worst offset from 50 % |
| rise_ps, fall_ps | CLKOUT 20 to 80 % edges at the applied code, worst seed |
| delay_ps | CKC to CLKOUT, rising edges at VDD/2, mean of the seeds |
| power_combiner_uw, power_outbuf_uw, power_taps_uw | supply power at the applied code over one ring period, mean of the seeds (the output buffer's includes the 50 fF load) |
| settle_pct, preset_error_mv | checks of the code runs and decision runs (above) |
| cpu_s, cpu_sSEED_s, runs, extended_runs | CPU of every ngspice run, and the count of runs |

Every figure is printed as `name = number`, and the bench exits non-zero on any run that does not finish, a missing node, an unreadable output or an undecided comparator.

## Results

All figures are from schematic transistors, with the rebuilt corrector (output buffer notes), from the clean-clone sign-off run of 3d26f4d. The same figures came from runs of `ECPLL_CORNER=C [ECPLL_WIRE=2] ECPLL_JOBS=2 build/venv/bin/python benches/duty/duty.py` on b7f0994 before it.

| Corner | wire | Duty at code 0, 4501 / 4502 / 4503 | CKC at code 0 | CHOP 0 ends | CHOP 1 ends | Applied | Duty after trim | duty_error_pct | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 48.31 / 48.79 / 50.05 % | 50.12 to 50.33 % | +1 / +7 / −1 | +6 / −3 / −3 | +4 / +2 / −2 | 49.70 / 49.52 / 49.34 % | 0.657 % | 444 s |
| ss | 1 | 45.38 / 46.13 / 47.90 % | 46.47 to 46.80 % | +9 / +14 / +7 | +14 / +4 / +1 | +12 / +9 / +4 | 49.59 / 49.46 / 49.39 % | 0.610 % | 408 s |
| ff | 1 | 50.03 / 50.40 / 51.31 % | 52.26 to 52.46 % | −3 / +2 / −1 | +1 / −7 / −9 | −1 / −2 / −5 | 49.66 / 49.65 / 49.54 % | 0.456 % | 566 s |
| tt | 2 | 48.63 / 49.16 / 50.47 % | 50.33 to 50.57 % | −1 / +6 / −1 | +6 / −5 / −5 | +3 / +1 / −3 | 49.68 / 49.52 / 49.41 % | 0.589 % | 489 s |
| ss | 2 | 45.77 / 46.54 / 48.40 % | 46.87 to 47.19 % | +7 / +13 / +5 | +14 / +2 / −1 | +11 / +8 / +2 | 49.63 / 49.51 / 49.15 % | 0.853 % | 450 s |
| ff | 2 | 50.19 / 50.58 / 51.48 % | 52.42 to 52.62 % | −5 / +2 / −2 | +1 / −8 / −9 | −2 / −3 / −5 | 49.47 / 49.45 / 49.73 % | 0.553 % | 526 s |

No search saturated, so TRIM_FAIL stays clear, and at least 19 codes are left to the end of the range. The detector balances at a CLKOUT duty of 49.50 to 49.69 % (detector_error_pct −0.31 to −0.50 %), and the search can only bring the clock there, so that offset and the step of about 0.35 % set the error after trim. The distance between the two polarities' end codes, up to 11 codes, is the comparator's offset, which the average of the two takes out. At ss the combiner's output itself runs at 46.5 to 47.2 % with these tap buffers, and the corrector takes out up to 12 codes of it. Edges, delay and power at every corner and wire load are in doc/wire2x.md.

### With the former corrector

The bench as first committed (8321862) ran on the former corrector, whose range at ff was about −6.2 % from code 0. Seed 4501's CHOP-low search saturated there at both wire loads, the logic's rule applied code −31 with TRIM_FAIL, and the clock ran at 47.66 % (47.81 % at wire 2), 2.34 % and 2.19 % from 50 % against the 2 % rows, the case of design review V2. tt and ss gave 0.68 and 0.65 % (0.78 and 0.78 % at wire 2), and the untrimmed duty spread over 46.2 to 57.5 % at ss. Those runs drew the offsets in netlist order and started the first code from uic.

## CPU

One corner-run makes 79 to 83 ngspice runs: 8 to 11 code runs and 12 decision runs for each seed. A code run costs about 12 CPU-s at tt for two ring periods (3 CPU-s a nanosecond at a 2 ps step) and 18 to 20 CPU-s when it runs a third period; a decision run costs about 2 CPU-s. The whole corner-run took 444 to 530 CPU-s (7.4 to 8.8 CPU-minutes), two runs at a time at nice 10, about 5 to 6 minutes of wall time on a machine shared with other work (8 minutes with one run at a time), and 10 minutes of wall time under `signoff sim` with tt and tt at wire 2 running side by side. The six corner-runs of sign-off came to 2962 CPU-s (49.4 CPU-minutes), at the duty bench's share of 50, on this machine; on the slower machine of the design review (P1) they would take about 2.4 times as much.

## Search at the REF rate

`make duty-ref` runs the whole chopped search once, at the REF rate, on the circuit of the duty bench. It is a make target outside CI and sign-off, at tt and with seed 4501 only, so its codes can be set beside the duty bench's for that seed. The script is benches/duty/duty_ref.py and its deck is duty_ref.sp.

The tap buffers, combiner, output buffer, phases, mismatch (309 devices on the current netlists) and loads are those of the duty bench, and the step is the same 2 ps. REF runs at 100 MHz through a bench driver from 5 ns, and CLKEN rises through a bench driver at 3 ns. The run starts from the operating point with CLKOUT gated (no .ic, no uic), so the detector's filters start at 0 V and VDD, as on the chip (design review, R1), and must settle within the logic's 8 REF cycles of wait.

The logic is rtl/ecpll_trim.sv itself, compiled by Icarus and run inside ngspice by the d_cosim model (simulation "ivlng"). A small wrapper (duty_ref_logic.sv) only splits TRIM into single-bit ports and writes one line to the log on every REF edge. REF, CLKEN and DHI reach the logic through an adc_bridge (thresholds at 0.45 and 0.55 VDD). TRIM and CHOP leave it through a dac_bridge with 20 ps edges and reach the output buffer's pins through a bench driver each, so the corrector sees real gates and a real source impedance. The bridges and d_cosim take 1 ps in place of their 1 ns default, so the logic samples DHI on the REF edge, and the sample it takes is the comparator's decision of the edge before, as on the chip.

The script reads the decisions from the waveforms. The logic's schedule (one edge to leave idle, 8 of wait, 16 samples, then 6 of wait and 16 samples for each further decision) gives the REF edges of each decision. At each sample edge DHI must sit within 10 % of a rail, and the code and CHOP on the pins must not change inside a decision. The majority of the 16 samples is replayed through the search of benches/lib/dutytrim.py, and every code that the logic puts on the pins must be the one the search expects. The DHI samples in the logic's own log must match those read from DHI, DONE must rise once on the last decision, and the code on the pins after DONE must be the one the search and the saturation rule give. Any of these failing, or a run that stops short, makes the script exit non-zero. The duty is read over the 45 CLKOUT periods of one REF cycle: before trim on the cycle that ends at the first decision, at each code on the cycle that ends at its decision, and after trim on the last cycle of the run.

The run writes its raw file every 250 ns, and `benches/duty/duty_ref.py --report` reads the decisions that the last write holds, with the CPU time so far.

### Result

One run at tt with seed 4501, on schematic transistors, on fe32367: `ECPLL_CORNER=tt build/venv/bin/python benches/duty/duty_ref.py`, the command of `make duty-ref`. It reached 2.7 µs on 1.51 M time points in 8,727 CPU-s (2 h 30 min of wall time at nice 5), about 3.2 CPU-s a nanosecond, and every check above passed. The difference of the detector's averages (FT2 − FC2) moved by less than 0.2 mV between the first and the last sample of every decision, so the filters had settled from the gated start within the first wait.

| Decision | REF edge | CHOP | Code | Duty at the code | FT2 − FC2 | Samples above | Decided | Duty bench |
|---|---|---|---|---|---|---|---|---|
| 1 | 245 ns | 0 | 0 | 48.31 % | −19.0 mV | 0 of 16 | below | below |
| 2 | 465 ns | 0 | +16 | 53.91 % | +59.5 mV | 16 | above | above |
| 3 | 685 ns | 0 | +8 | 51.09 % | +20.1 mV | 16 | above | above |
| 4 | 905 ns | 0 | +4 | 49.70 % | +0.6 mV | 16 | above | above |
| 5 | 1125 ns | 0 | +2 | 49.01 % | −9.1 mV | 16 | above | above |
| 6 | 1345 ns | 0 | +1 | 48.65 % | −14.2 mV | 16 | above | below |
| 7 | 1565 ns | 1 | 0 | 48.31 % | −19.2 mV | 0 | below | below |
| 8 | 1785 ns | 1 | +16 | 53.91 % | +59.4 mV | 16 | above | above |
| 9 | 2005 ns | 1 | +8 | 51.09 % | +19.9 mV | 16 | above | above |
| 10 | 2225 ns | 1 | +4 | 49.70 % | +0.4 mV | 0 | below | below |
| 11 | 2445 ns | 1 | +6 | 50.40 % | +10.3 mV | 0 | below | below |
| 12 | 2665 ns | 1 | +7 | 50.75 % | +15.2 mV | 0 | below | above |

The duty bench's decisions in the last column follow from its end codes for seed 4501 at tt (+1 and +6), because each end code fixes every decision of its search. Every one of the 192 samples agreed with the other 15 of its decision.

| Figure | REF-rate run | Duty bench, seed 4501, tt |
|---|---|---|
| Duty at code 0 | 48.31 % | 48.31 % |
| CHOP 0 end code | 0 | +1 |
| CHOP 1 end code | +7 | +6 |
| Applied code | +4 | +4 |
| DONE | at 2665.02 ns | |
| TRIM_FAIL | 0 | 0 |
| Duty after trim (last REF cycle) | 49.70 % | 49.70 % |

Ten of the twelve decisions agree with the duty bench. The two that differ are the last of each polarity, and both move the end code outwards by one code: with CHOP low the comparator already calls 48.65 % (−14.2 mV) above, and with CHOP high it still calls 50.75 % (+15.2 mV) below. Each switching point has moved by up to one code (about 5 mV of FT2 − FC2) from where the single-decision runs put it, in opposite directions in the two polarities. That is an offset that turns with CHOP, so the average of the two end codes takes it out and the applied code and the duty after trim are the same as the duty bench's. We have not isolated the cause. The filters do not drift over the 16 samples, so it is more likely the comparator's own state after 10 ns of REF-rate operation (the duty bench restarts the nodes behind the chopper from the operating point for each decision) than kick-back charge building up on the filters. A search with one decision per code can therefore be one code off at each end, and the applied code holds as long as the shift is the same in both polarities.

## What the bench does not cover

- The ring's share of the duty error, as described under the circuit.
- The charge that the comparator kicks back into the filters on every REF edge adds up over the 16 samples of a decision on the chip. A decision run holds only the kick of its own edge (a few millivolts on both filters, nearly common-mode).
- The search at the REF rate, which is run once on transistors by `make duty-ref` (above), at tt with one seed.
- Three seeds. The former corrector's ff failure came from one seed in three, so more seeds would show how often the range runs short.

## Design failures of the bench

**First code from uic.** The first code run of each seed started from uic with only the filter nodes set, because the former corrector had codes with no operating point. With the rebuilt corrector it starts from the operating point with the filters held at mid-supply by .ic, and the deck carries a 1 nS leak on every node (rshunt), as the loop decks do, because at ff some codes of the output buffer find no operating point without it.

**Runs stopped at a 4 ps step.** A code run at tt with a 4 ps limit stopped with "timestep too small" on the middle node of a phase driver 1.3 ns into the run. The bench keeps 2 ps.

**Duty read before a large code change had settled.** With every code run fixed at two ring periods, the duty of a 16-code change at tt read 49.03 % against 48.87 % settled, which moved one decision of seed 4501. The code runs now start from the nearest code already run, and a run that has not settled goes on by one ring period at a time (above).

**Duty after trim read at another step than the search.** One version of the bench (fe774b3) read the duty after trim from a 0.5 ps run of the applied code, because the 2 ps runs read the duty 0.13 % low at tt. The detector's averages at 2 ps are off by the same amount, so the search had already placed the code for the 2 ps waveform, and the 0.5 ps reading made the error after trim look 0.14 % smaller at tt (0.543 % against 0.683 %). The bench went back to reading the duty from the 2 ps run that the search used.

**Saturated end printed as code 0.** The run of 8321862 printed the CHOP-low end of seed 4501 at ff as 0, because the end code 0 (below −31) was read like the applied code 0. The bench now prints it as −32, and the tables give it so.

**Duty over eight pulses.** A first reading of the duty between the rising edges inside a window of one ring period took eight periods, not nine, so one tap pair's pulse was left out of every figure. The duty is now taken over exactly nine whole CKC periods ending at the stop time.

**Logic outputs 1 ns late and never reset.** In the first trials of the REF-rate deck the d_cosim outputs moved 1 ns after their inputs, the model's default delay, and the logic's registers stayed X, because Icarus starts with its inputs at 0 and saw no falling edge on the reset. The deck sets 1 ps on d_cosim and on both bridges, and pulses the logic's reset low from 0.1 to 1 ns. Before the reset the logic's X outputs read 0 (out_undef), which differs from the reset state only in TRIM5, with the corrector at code 0 either way.

**Checkpoint stops met again.** A `stop when time > T` condition stays true once met, so a run resumed after its first checkpoint stopped again on the next step and ended there. Each stop is now deleted before the next is set. The first stop of a run prints "Too many iterations without convergence" beside "tran simulation interrupted", and the run goes on. The time step, the CLKOUT periods and the filter nodes are continuous over that stop at 250 ns.
