# Loop model and noise budget

The loop model is a short Python package in model/ (numpy and scipy) that takes its parameters from block runs at the same corner. The model bench, benches/model/model_bench.py, makes those runs through the sign-off header and netlist and prints the model's figures. Every figure in this note comes from the model, with its oscillator gain, pump current and noise taken from the schematic transistors, unless it says otherwise.

## Linear loop (model/pll.py)

The open-loop gain, with the phase in cycles at the detector, is

    G(s) = Icp Z(s) Kvco / (N s) exp(-s Tref/2)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

with R = 11 kΩ·rspread, C1 = 42 pF·cspread, C2 = 1.3 pF·cspread, Kvco at the ring rate and Tref = 10 ns. The exponential is the detector's sampling delay of half a reference period. The closed loop G/(1 + G) is the output-to-reference phase transfer. Bandwidth is its lowest −3 dB frequency and peaking its maximum in dB, both found on the exact delay. The nominal loop (40 µA, 150 MHz/V, N = 4) gives 3.97 MHz, 0.94 dB and a phase margin of 65° (`python3 model/pll.py`).

Time responses use a [6/6] Padé form of the delay and the residues of the closed-loop poles, so they can be read at any time. `phase_step_response(times_s, step_s, icp_a, kvco_hz_per_v, ratio, rspread, cspread, fref_hz)` gives REF edge time minus FB edge time after the reference moves late by step_s at t = 0, from e(s) = step/(s (1 + G)). The loop bench compares its transistor runs with it. `ramp_response` gives the error when the ring frequency moves by a fraction of f through a first-order low-pass, e(s) = fraction/(s² (1 + s τ) (1 + G)).

The loop gain is written against nominal as Icp·R·Kvco/N over 40 µA·11 kΩ·150 MHz/V/4. Because Kvco scales with f = N·fref, this is Icp·(Kvco/f)·R·fref, and nominal is Icp·(Kvco/f) = 15 µA/V at every ratio.

## Model bench

| Run | Deck | What it gives |
|---|---|---|
| Ring ends | benches/model/model_ring.sp, codes 0 and 31 at VMID, 6.5 and 18 ns | 1/f interpolation of the band code for each target |
| Ring fits | benches/model/model_ring.sp, VCTRL 0.28, 0.35, 0.42 V in one transient, each level 1.5 ns of settling and 3.2 target periods | f(VCTRL), Kvco/f and the lock voltage at the band nearest 300, 400 and 500 MHz |
| Pump | benches/model/model_pump.sp, bias block and pump at the register code | Icp (source and sink) at the three VCTRL levels, 20 mismatch seeds, pump current noise up to 100 GHz |
| Detector | benches/model/pfd_tb.sp at zero offset | UP and DN reset pulse |
| ISF and pushing (tt) | benches/model/model_isf.sp | 16 charge kicks of 40 fC on ring node R0, then the supply of the bias and the ring stepped down by 10 mV |
| Ring noise (tt) | benches/model/model_ringnoise.sp, then benches/model/model_stage.sp | bias noise of both lines as one output referred to VCTRL; one stage's short-circuit current noise at 16 points of the cycle, its bias lines held at the ring's operating point |
| Filter noise (tt) | benches/model/model_filter.sp | Norton current noise of the filter at VCTRL |

The band code is first interpolated between codes 0 and 31 (a ring's period grows about linearly with its bank), then the code that the measured period points to is run as well, at most twice, and the code nearest the target at VMID is kept. The band step used for the lock time comes from the same interpolation. The ring is measured at run time, so a reworked ring with the same ports needs no change here. CKR drives the divider's clock input and the band counter's 0.5 fF as in the loop, but the rest of the divider is left out of these decks. The ISF and ring noise decks bring the ring's inner nodes R0, R8, VBP and VBN out as ports by renaming a copy of blocks/ring.sp at run time. No deck of the model bench names a node inside the ring's bias: the ISF deck guesses only IRING, VBP and VBN, and the ring runs take the loop bench's guesses (loop.ring_ic), which ngspice ignores with a warning where a node is missing.

At most two runs go at once, at normal priority (see the time-out below), and the bench prints the CPU time of every run. The ring runs use the ring bench's time steps (1.5 ps at ff, 3 ps for the bands below 450 MHz at tt and ss, 2 ps otherwise), save only CKR and leave the divider out. The end runs are read from both edges of CKR, since they only place the first guess of the band. The bench took 1033 s of CPU at tt in a development run of 4976447 on a loaded machine, where the runs of the bench before the cuts took 2270 s without its pump and detector runs (table in the results below); it took 16 CPU-minutes at tt in the clean-clone sign-off run of 0bfb18a.

**A time-out under sign-off.** Sign-off gave the bench 45 minutes of wall time, and it ran at nice 10 beside the ring and loop benches. In the clean-clone sign-off run of 0bfb18a the tt bench ended 38 minutes after its start for 16 CPU-minutes, and ss and ff after 23 and 33 minutes. In a later CI run on another machine the tt bench had not ended after 45 minutes, was stopped, and the spec check failed with the rows that the model bench gives at tt unmeasured. Its wall time is set by its share of the cores while every bench runs, since its runs form a chain of four steps (ring ends, fits, pump and ISF, ring noise). The bench now runs at normal priority, and the sign-off configuration gives it 90 minutes, as it gives the ring and loop benches 110. Neither change alters a deck. In the clean-clone sign-off run of 00348f3 the three model benches ended 10 to 16 minutes after their start (tt 1170 CPU-s, on a machine where every bench took 1.2 to 1.4 times the CPU of the run of 0bfb18a), and jitter_ps was 3.6782 ps, as before.

```
ECPLL_CORNER=tt python3 benches/model/model_bench.py
signoff sim signoff/ecpll.toml model --corner tt
```

## Pump codes (design review V3)

The register block's reset codes are in model/registers.py, and the bench uses them at every corner. It never picks a code for the corner. With the first ring the model bench at tt measured Kvco/f of 0.46 /V at VCTRL 0.28 V and 0.32 /V at 0.42 V at all three targets, a ratio of 1.45 across the centring window alone, and the pump gave 2.46 µA a step with 5.4 % sigma (20 seeds, pump and bias mirror) at code 16. With Icp taken at ±3 sigma the loop gain spanned 0.69 to 1.44 of nominal, a ratio of 2.1, against the 1.56 of the window 0.8 to 1.25, so no single code could hold the window with that ring. Code 16 centred the span there, and code 20 gave 0.87 to 1.77.

The reworked ring's Kvco/f is nearly flat over the targets and the window (0.51 to 0.56 /V at tt, 0.45 to 0.52 /V at ss, 0.53 to 0.58 /V at ff, ring bench), so the codes were set to 12 (30 µA) for every ratio, which puts the gain at 0.91 to 1.15 of nominal before the Icp spread. The figures in the tables below were made with the first ring and code 16. The sign-off run gives the figures of the reworked ring with code 12.

## Lock time (model/lock.py)

The sequence follows the architecture: start-up 0.3 µs, band search of five count windows (16, 16, 16, 32, 32 REF cycles), one neighbour check of 32, release, phase lock, and the lock flag after 32 REF cycles with PERR clear. We add two REF cycles after each count window for the band switch to settle and the count to cross to REF, which must match the logic. That gives 1.22 µs of search and 0.34 µs of neighbour check.

The release is the worst case: the residual frequency error is half the local band step plus one count (1/(32N)), with either sign, and the loop gain is the lowest of the bench's cases (VCTRL 0.28 or 0.42 V, Icp at −3 sigma). It is simulated on a nonlinear model with a tri-state detector, so cycle slips are handled. The filter and the feedback phase are integrated exactly between edges, and the pump current is Icp times UP less DN. The ring is linear in VCTRL at the measured Kvco. The phase lock ends at the last REF cycle whose UP or DN pulse outlasts the PERR threshold. We take the threshold as the narrowest window the plan allows (150 ps) less the reset pulse measured at the corner (76 ps at tt), so 74 ps at tt.

## CTR step (design review V1)

The model bench no longer prints ctr_kick_ps. A first-order ramp of an assumed shape cannot show how a real DAC moves through a code change, so the figure is now taken in the bias bench from the measured trajectory of the worst carry, through the same loop model at loop gain 0.8 (doc/notes/bias.md).

## Noise budget (model/noise.py)

Jitter is an estimate from simulated sensitivities and device noise. ngspice devices are silent in transient, so no random jitter is simulated, and the figure must not be read as a measured one. Noise is carried as time error, so the same figure holds for the ring, FB and CLKOUT. The sources, each shaped by the closed loop, are:

| Source | Taken from | Shaping |
|---|---|---|
| Ring devices | ISF from the kicks, one stage's short-circuit current noise at 16 points of the cycle with VBP and VBN held, times nine stages | 1/(1 + G) |
| Ring bias | .noise of one output, the mean relative change of a stage's PMOS and NMOS currents caused by VBP and VBN, referred to VCTRL | Kvco/f, then 1/(1 + G) |
| Pump and bias mirror | .noise of the current into VCTRL with UP and DN both on, folded through the reset pulse | G/(1 + G)/(Icp fref) |
| Filter | .noise Norton current of the filter at VCTRL (the resistor's thermal noise) | G/(1 + G)/(Icp fref) |
| Reference | −150 dBc/Hz at 100 MHz, flat | G/(1 + G) |

The ISF comes from one transient of the ring at the 500 MHz band and lock voltage, with 16 kicks of 40 fC on R0 spaced 2 1/16 periods apart. Each kick's edge shift is fitted by least squares over the clean edges of R0 and R8 (both edges) before the supply step, with a slow drift term. Device noise at each point is split into white and 1/f parts. White noise adds as (1/T)∫h²S dt. The rising and falling halves of the cycle are driven by different devices, so the flicker part is averaged coherently within each sign of h and the two halves add as powers. The combiner, divider and output buffer are not in the budget.

### Ring bias

The ring bias is one source for all nine stages. Every starve PMOS hangs on VBP and every starve NMOS on VBN. The noise of the shared part of the bias (IRING and its filtered mirror, the V-to-I, the master diode VBM and both DAC leg sets) reaches both lines, while the VBP diode, the VBQ diode and its copy, and the VBN diode each add noise to one line only. The deck therefore builds one output, the relative change of one stage's current caused by both lines together, and ngspice's .noise adds every device into it with its correlation between the lines kept.

We take that change as the mean of the relative changes of the PMOS and NMOS currents. The rising edge of a starved stage is timed by its PMOS current and the falling edge by its NMOS current, and in this ring the two are close (the extreme kicks shift the edges of R0 by −7.9 and +8.9 ps in the run below), so the period follows the mean of the two. Each line's gain comes from two replica stages in the bench deck, copies of ring_stage with the input held low (PMOS path) or high (NMOS path) and the output held at VDD/2. Their gates hang on voltage-controlled copies of VBP and VBN, so they neither load the lines nor add noise of their own. An .ac run of the replicas gives each line's relative gain per volt, two controlled sources in the deck weight VBP and VBN by half of each and sum them, and .noise takes that sum with VCTRL as its input. The bench checks that a rise of VCTRL raises both parts (bias_part_p_per_v and bias_part_n_per_v, the relative change per volt of VCTRL that each line gives), so a line of the wrong sign cannot cancel the other. Kvco/f of the ring fit carries the noise at VCTRL to frequency, so the ring's partial response to its current cancels out. The deck names only the ring's ports and its nodes R0, R8, VBP and VBN, never a node inside the bias.

### Pump

The pump's noise current reaches VCTRL only while both switches conduct, for the reset pulse t_on of about 76 ps in each 10 ns. Each pulse passes the charge of the current over t_on, so the density at offset f is d² Σ S(|f + k fref|) sinc²((f + k fref) t_on) over the harmonics k of fref, with d = t_on fref. A white part sums to d W over the harmonics, while a part that is slow against the window, such as flicker, comes through as d² S(f). The pump's spectrum is neither. In the pump run at tt it is about 7 pA/√Hz from 10 kHz to 100 kHz, rises to 36 pA/√Hz at 100 MHz and falls to a few pA/√Hz above 1 GHz (its noise.txt), so the deck runs .noise up to 100 GHz and the whole spectrum is folded.

### Supply

Supply noise is outside the specification's jitter figure. The ISF run ends with the supply of the bias and the ring (VDD and VDDR together, the bench's IREF mirror apart) stepped down by 10 mV in 100 ps, and the bench reads f from both edges of R0 and R8 over 3.25 periods before the step and over 3.2 periods from 1.5 ns after it. pushing_pct_per_10mv is the change in percent of f, positive when f rises with the supply. The ring follows a supply step within a few nanoseconds, so this is the pushing that supply noise between 100 kHz and 25 MHz sees. With the present CTR DAC the static part of the starving current follows the supply only through the DAC's 6.6 µs filter (ring notes, supply pushing with the filtered static part), whose corner near 24 kHz lies four times below 100 kHz, so the figure is the fast pushing; the settled one, larger and of the other sign, applies below that corner, where the loop takes it out. jitter_supply_ps_per_nv is the jitter from 1 nV/√Hz of white supply noise through the pushing and the loop's 1/(1 + G), integrated over the jitter band; it scales with the noise density.

## Static phase offset and reference spur

In lock UP and DN overlap for the reset pulse. A mismatch ΔI between them is cancelled by a phase offset of (ΔI/Icp)·t_reset, and the pump current waveform that results (Icp for the offset, ΔI for the overlap) has a first harmonic that ripples VCTRL through Z(j2π·100 MHz). The spur at CLKOUT is 20·log(9·Kvco·V1/fref/2). Both figures take the systematic mismatch at the lock voltage plus three sigma of the seeds.

## Results with the corrected noise budget

From two development runs of `ECPLL_CORNER=tt ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py` with the bench of 4976447, schematic transistors: one on the cells and blocks of 68e2cf9 (first bias current, the cells of the sign-off run of aabbdf8), one on the cells and blocks of 4976447, which has the ring bias redesign merged (the bias chain after IRING's diode at four times its current, its filters bypassed while PRESET is on). Jitter is an estimate from the loop model, as above.

| Figure | First bias current | Four times the bias current | Limit |
|---|---|---|---|
| Jitter, 100 kHz to 25 MHz at 4.5 GHz | 6.45 ps | 3.82 ps | at most 5 ps at tt |
| by source: ring bias / pump / filter / ring devices / reference | 6.31 / 0.64 / 0.90 / 0.70 / 0.16 ps | 3.59 / 0.64 / 0.90 / 0.72 / 0.16 ps | |
| Bias noise at VCTRL, 1 MHz (both lines as one output) | 88.0 nV/√Hz | 51.8 nV/√Hz | |
| Supply pushing at the 500 MHz lock point | 0.480 % per 10 mV | 0.485 % per 10 mV | |
| Jitter per nV/√Hz of white supply noise | 0.067 ps | 0.068 ps | |
| Bandwidth, lowest / highest over ratios | 3.19 / 5.47 MHz | 3.23 / 5.44 MHz | at least 2.5, at most 6 MHz |
| Peaking, worst | 1.07 dB | 1.06 dB | at most 1.5 dB |
| Lock time, worst ratio | 3.62 µs | 3.62 µs | at most 5 µs |
| Loop gain against nominal | 0.83 to 1.31 | 0.84 to 1.31 | 0.8 to 1.25 planned |
| cpu_s | 1033 s | 955 s | |

Supply noise is not in the jitter figure. The jitter scales with the supply noise density, so 10 nV/√Hz of white supply noise alone would give ten times the figure above.

CPU by run at tt, in seconds, on the same machine under the same load of other designers' runs. The column before is the bench of 68e2cf9: its ring runs from a run of it at tt that stopped at its ISF step (its impulse-sensitivity deck was edited while it ran), and its ISF (32 kicks) and ring noise decks run alone at the same band with 16 bias points. The same bench took 1293 s at tt in the clean-clone CI run of aabbdf8, on a less loaded machine. The column after is the run on the cells of 68e2cf9 above.

| Run | Before (68e2cf9) | After (4976447) | What changed |
|---|---|---|---|
| Ring ends, codes 0 and 31 | 75 + 195 | 115 | 6.5 and 18 ns from 10 and 26 ns, both edges of CKR, code 31 at 3 ps, no divider, CKR saved alone |
| Ring fits, four bands | 919 | 437 | 3 ps below 450 MHz, no divider, CKR saved alone |
| Pump and detector | not recorded | 86 + 20 | detector run to 13 ns from 22.2 ns |
| ISF | 730 | 341 | 16 kicks from 32, supply step added, R0 and R8 saved alone |
| Ring noise | 351 | 32 | ring nodes guessed, stage noise from one stage on its own |
| Whole bench (cpu_s) | 2270 and the pump and detector | 1033 | |

ss and ff were not run with these changes, so their CPU time is not measured. The ring runs there take the same cuts, and ff moves from a 1 ps to a 1.5 ps step, the ring bench's step there. Two fit runs at ff with that step, bands 12 and 30 on the cells of 4976447 (`model_blocks.fit_job` run alone), reached their end in 180 and 239 s of CPU; the whole bench has not run at ff with it.

## Results with the CTR DAC

From one development run of the model bench at each corner with the ring's CTR DAC and its unscaled part, before the ring's dummy loads became copies of the divider's input (`ECPLL_CORNER=C ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py`, two workers at ff; 1147, 648 and 1029 s of CPU at tt, ss and ff). The pump code is the register block's 12 at every ratio. The figures come from the loop model with its parameters from transistor block runs at the corner; jitter is an estimate, taken by the earlier method that overstated the ring bias and the pump (see the design failures below). The sign-off run's figures are in the README.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Bandwidth, lowest / highest over ratios | 3.19 / 5.47 MHz | 2.90 / 4.59 MHz | 3.30 / 5.82 MHz | at least 2.5, at most 6 MHz |
| Peaking, worst | 1.07 dB | 0.96 dB | 1.27 dB | at most 1.5 dB |
| Lock time, worst ratio | 3.62 µs | 4.50 µs | 3.12 µs | at most 5 µs |
| Loop gain against nominal | 0.83 to 1.31 | 0.75 to 1.12 | 0.86 to 1.40 | 0.8 to 1.25 planned |
| Bands at 300 / 400 / 500 MHz | 19 / 11 / 6 | 12 / 5 / 1 | 30 / 19 / 12 | |
| CTR step through 6.6 µs, peak phase error | 14.6 ps | 17.7 ps | 11.7 ps | at most 70 ps |
| Jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | **7.59 ps** | not run | not run | 5 ps at tt |
| by source: ring bias / pump / filter / ring devices / reference | 7.36 / 1.43 / 0.90 / 0.72 / 0.16 ps | | | |
| UP/DN mismatch sigma, static phase offset (3 sigma), reference spur | 8.4 %, 19.3 ps, −85.9 dBc | 6.5 %, 21.1 ps, −86.6 dBc | 10.5 %, 17.7 ps, −86.1 dBc | |

The low end of the loop gain at ss (0.75) is below the planned 0.8. It comes from Icp at −3 sigma and the lowest Kvco/f of the window, and bandwidth_low still holds with 16 % margin. The highest bandwidth at ff is 5.82 MHz, against 5.92 MHz in the sign-off run of the ring before the DAC; the cause of the change was not separated.

## Results of the first ring

From `ECPLL_CORNER=tt python3 benches/model/model_bench.py` and the same at ss (one worker each, 979 s and 514 s of CPU; the tt run was made before the end-code runs were lengthened, which picked the same bands), with the register block's code 16 at every ratio. The noise budget runs at tt only. ff was not run.

| Figure | tt | ss | Limit |
|---|---|---|---|
| Bandwidth, lowest over ratios, VCTRL 0.28 and 0.42 V, Icp ±3 sigma | 2.60 MHz | **1.73 MHz** | at least 2.5 MHz |
| Bandwidth, highest | **6.10 MHz** | 3.53 MHz | at most 6 MHz |
| Peaking, worst | 1.21 dB | 1.34 dB | 1.5 dB |
| Loop gain against nominal | 0.69 to 1.44 | 0.47 to 0.89 | 0.8 to 1.25 planned |
| Kvco/f at 300 / 400 / 500 MHz, VCTRL 0.28 V | 0.459 / 0.465 / 0.463 /V | 0.300 / 0.300 / 0.289 /V | |
| Kvco/f at 300 / 400 / 500 MHz, VCTRL 0.42 V | 0.318 / 0.315 / 0.318 /V | 0.213 / 0.210 / 0.209 /V | |
| Band and lock voltage at 300 MHz | 21, 0.375 V | 11, 0.458 V | |
| Band and lock voltage at 400 MHz | 13, 0.331 V | 5, 0.263 V | |
| Band and lock voltage at 500 MHz | 9, 0.417 V | 2, 0.317 V | |
| Local band step at 500 MHz | 5.2 % | 8.3 % | |
| Icp at code 16, VCTRL 0.28 / 0.42 V | 40.1 / 39.1 µA | 34.6 / 33.3 µA | |
| Icp sigma, 20 seeds | 5.4 % | 4.1 % | |
| Lock time, worst ratio (N = 5) | 3.68 µs | 4.55 µs | 5 µs |
| Release error and phase lock at N = 5 | −3.25 %, 1.50 µs | −4.77 %, 2.37 µs | |
| CTR step through 5 µs, peak phase error | 14.6 ps | 17.7 ps | 70 ps |
| Jitter, 100 kHz to 25 MHz at 4.5 GHz (estimate) | **9.76 ps** | not run | 5 ps at tt |
| by source: ring bias / pump / ring devices / filter / reference | 9.67 / 0.94 / 0.60 / 0.60 / 0.15 ps | | |
| Reset pulse at the pump | 76.4 ps | 107.6 ps | |
| UP/DN mismatch, systematic / sigma | −0.01 / 9.5 % | 0.04 / 7.4 % | |
| Static phase offset, 3 sigma (1 sigma) | 21.9 ps (7.3 ps) | 23.9 ps (7.9 ps) | |
| Reference spur at CLKOUT, 3 sigma mismatch | −86.7 dBc | −86.9 dBc | |

Figures in bold miss their limit. Icp at ss is lower because the bench feeds IREF as 10 µA/rspread, so Icp·R holds while the gain falls with Kvco/f. The plots doc/plots/phase_noise_tt.png and doc/plots/lock_model_tt.png were made by doc/plots/make_model_plots.py from the tt block runs.

## Open items

**Jitter (6.45 ps against 5 ps at tt with the first bias current, 3.82 ps with four times that current).** Nearly all of it is the ring bias. Every stage mirrors the same two bias lines, so the noise of the bias chain after its filters (the master diode, the DAC legs, the VBP, VBQ and VBN diodes and the converters) moves the whole ring at once. Four times the current in that chain (attempt 6 below) takes the bias term from 6.31 to 3.59 ps and the estimate to 3.82 ps, inside the row, for about 1.4 mW more in the bias alone (doc/notes/ring.md). The ring's own devices, the pump and the filter give less than 1 ps each. The estimate is from the model at tt only, and the row is judged there.

**Bandwidth (6.10 MHz at tt against 6, 1.73 MHz at ss against 2.5).** Over both corners the loop gain spans 0.47 to 1.44 with one code, 3.1 to 1. Kvco/f falls 1.45 to 1 across VCTRL 0.28 to 0.42 V at each corner, it is 1.5 times lower at ss than at tt, and Icp at three sigma adds ±12 to 16 %. A ring that holds Kvco/f within 1.4 to 1 over corners and the window, as the plan asks, or a logic calibration of ICP from a counted Kvco (design review V3) is needed. Code 20, the earlier value, gave 7.59 MHz at tt. The model figures of the reworked ring are still to be taken.

**Lock time at ss (4.55 µs).** It meets 5 µs but is over the 4.5 µs at which the design review (R5) asks for VCTRL to be preset from the last count error, because the band step at 500 MHz is 8.3 % at ss and the release error 4.8 % at gain 0.47.

## Jitter attempts

The row misses 5 ps at tt in attempts 1 to 5 and is met in attempt 6. Attempts 1 to 4 are the ring's bias designs with the earlier method of the noise budget (doc/notes/ring.md), each from a model bench run at tt.

| Attempt | What was changed | Method | jitter_ps | jitter_bias_ps | Run |
|---|---|---|---|---|---|
| 1 | the reworked ring before the DAC (IRING mirrored by 2.75 into VBN, 1:48 into the stages) | VBN and VBP in amplitude, pump times its duty | 17.54 | 17.44 | model bench, tt |
| 2 | the first ring with the DAC: filtered fixed part and DAC lines, master diode at l = 1 um, diodes at twice the current | same | 8.96 | 8.78 | model bench, tt |
| 3 | attempt 2 with the VBP and VBN diodes at three times the former current (not taken, it moved the loop) | same | 8.00 | 7.81 | model bench on a copy of the cells, tt |
| 4 | the ring with the unscaled part (cells of aabbdf8) | same | 7.59 | 7.36 | clean-clone sign-off run of aabbdf8, tt |
| 5 | attempt 4 on the same cells, no design change | one output for both bias lines, pump folded through its on-time | 6.45 | 6.31 | model bench of 4976447 on the cells of 68e2cf9, tt |
| 6 | the bias chain after IRING's diode at four times its current, filters bypassed during PRESET (ring bias redesign) | as 5 | 3.82 | 3.59 | model bench of 4976447, tt |

## Design failures met

- **Ring bias noise overstated.** The budget took the noise at VBN and at VBP, each referred to VCTRL, and added the two in amplitude as fully correlated, each line carrying half the tuning. Only the noise from ahead of the split into the VBP and VBQ diodes is common to both lines. The diodes, the VBQ copy and their own mirror devices add noise to one line each, which adds in power, so the bias term came out too large: 7.36 ps in the sign-off run of aabbdf8 against 6.31 ps from one combined output on the same cells (model bench of 4976447 on the cells of 68e2cf9, tt; 88.0 nV/√Hz at 1 MHz). The bias deck now forms one output, the mean relative change of a stage's PMOS and NMOS currents with each line weighed by its own gain, and refers it to VCTRL (noise budget, above).
- **Pump noise overstated.** The pump's spectrum was multiplied by the reset pulse's duty (0.0076) at each offset. That holds for white noise, whose charge in successive windows is independent, but a component that is slow against the 76 ps window passes each window whole and comes through with the duty squared, and most of the pump's noise below 1 GHz is of that kind. The term was 1.43 ps in the sign-off run of aabbdf8 and is 0.64 ps with the spectrum folded through the window (same run as above).
- **Kick fit with edge series of unequal length.** In the first development run with 16 kicks and the supply step after them, the four edge series of R0 and R8 before the step held 40, 39, 39 and 40 edges. The fit scaled each series' cycle count by its own last count while all of them shared one period term, so the series disagreed on the period by one part in 39, and the shifts came out as a ramp up to 608 ps with a residual of 676 ps. The fit now scales every series by the largest count, and a unit test holds series of unequal length.
- **Shorter fit windows moved Kvco/f.** To cut CPU the fit levels were first read from both edges of CKR over 2.5 target periods. The ring is still settling 1.5 ns after each VCTRL step, and the shorter window read the middle level of the 400 MHz band 0.35 % lower (400.9 against 402.3 MHz at 68e2cf9). Kvco/f at the window ends comes from the parabola through the three levels, so it moved from 0.581 and 0.478 /V at 0.28 and 0.42 V to 0.470 and 0.605 /V (model bench at 9aa8194, tt), and bw_max_mhz rose from 5.47 to 5.62 MHz. The levels are read as before, from rising edges over 3.2 target periods, and the cuts are taken elsewhere. The fit's end slopes stay this sensitive to the settling of the middle level, so a longer wait at each level (the ring bench waits 4.5 ns) would make them more trustworthy at some CPU.
- **Operating points of the noise deck by source stepping.** Every operating point of the ring noise deck (one for the op and one for each .ac and .noise run) failed both kinds of gmin stepping and converged only by source stepping. The deck now guesses the ring nodes at alternate rails from the held R0, and the operating point converges by gmin stepping. The stage points held R0 and R8 at other levels, where those guesses do not fit, so the stage noise now comes from a deck of one stage with its bias lines, input and output held, which is the same circuit as far as the sensed current can tell, since the held nodes take every other current.
- **Kicks lost in the solver.** Kicks of 5 fC moved an edge by under 1 ps, close to the 0.2 to 0.8 ps timing scatter of a 2 ps step, and the fitted ISF was noise. Kicks of 40 fC (about 5 % of a node's swing charge) give shifts of up to 8 ps against a fit residual of 0.4 ps.
- **Fit windows too short.** A window of 2.4 target periods at each VCTRL level held only two edges at the slow end and the frequency could not be read. Each level now holds 1.5 ns of settling and 3.2 target periods.
- **End codes too short at ss.** The code 31 run of 18 ns held only two edges after its 2 ns start at ss, where that band runs near 150 MHz. The end runs are now 10 ns (code 0) and 26 ns (code 31).
- **Negative bias points.** ngspice's compose reads "0.002 -0.0005" as one difference, so a point a fraction of a millivolt below ground dropped one noise run. The bias points are clipped at 0 V and the run checks its row count.
- **False operating points of the stage noise deck.** In the clean-clone sign-off run of af509eb the ring term came out as 1141.6 ps at tt. Two of the sixteen cycle points of the stage deck (R8 at 0 V with R0 at 0.700 V, and R8 at 0.180 V with R0 at 0.144 V) reached an operating point that ngspice accepted after gmin stepping with 1e9 to 1e10 A through the held output, and their noise came out flat at 8.4e-8 A/√Hz against 2e-11 to 5e-10 A/√Hz at the points beside them. The same points 0.3 mV away, and the same points with VBP 0.2 mV lower in the model bench of the pump branch, converge to the true operating point. The deck now runs an operating point before each noise run and prints the sensed current; a point whose current is beyond 1 A or not a number is run again 0.1 mV higher at both held nodes, twice at most, and the bench fails if it still is. With that, the stage noise at the two points is 2.3e-11 and 5.0e-10 A/√Hz, as at the points beside them (the sign-off run's stage deck run again with the check, 0.4 CPU-s).
- **Release loop that did not end.** A feedback edge found by root search left the phase a hair below the next integer, and the event loop found the same edge again. The phase is now set exactly to the edge's count.
- **Wrong pump operating point at slow and cold.** At ss models, −40 C and 0.665 V (`ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/model/model_bench.py`, commit 730da19) the pump deck's operating point put PRESETB at 0.05 V in place of VDD, so the preset gates conducted and VCTRL leaked towards VMID. The pump read 16.7 to 77.9 µA of sink over the window while the sink device carried 25.2 µA, and the bench gave loop gain up to 2.53 and bandwidth up to 9.92 MHz. The deck now sets `.nodeset` on PRESET and PRESETB. The sink then reads 25.29 to 25.20 µA there, and at tt, ss and ff the pump currents and seeds are unchanged within 1e-6 (pump deck run alone before and after at each corner, commit fa6624f).
- **Detector deck without an operating point at slow and cold.** In the first run there (commit be477d1) the detector deck stopped on REF in its operating point. A detector run that stops is now run once more with the window deck's `itl1=1000 itl2=1000 rshunt=1e9` (commit 730da19). The corners pass at the first try, so their figures do not move.

## Planted fault

tests/faults/bias_icp3_leg_weight.patch draws the ICP3 leg of the bias mirror with m=4, as if the ICP2 leg had been copied without its multiplier raised. The reset code 12 then gives 8 units (20 µA) instead of 12 (30 µA), so the loop gain falls to two thirds. The row bandwidth_low is meant to catch it, and the sign-off run's fault check applies it to a copy at every corner. An earlier version of the fault, on the ICP4 leg, was checked by hand with the first ring and code 16 (bw_min_mhz 0.74 against 2.60 clean at tt), but code 12 does not use that leg, so it was moved to ICP3. The ICP3 version, applied to a copy of the reworked ring's tree and run at tt (`ECPLL_CORNER=tt ECPLL_JOBS=2 python3 benches/model/model_bench.py`, schematic transistors), gave bw_min_mhz 2.18 against 3.47 clean and the loop gain 0.58 to 0.93 of nominal, so bandwidth_low catches it at tt.
