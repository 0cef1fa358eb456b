# Crossings of the specification's ranges

The sign-off corners move process, temperature and supply together (ss is hot at 0.665 V, ff is cold at 0.735 V). The specification's ranges also allow the crossings, and each block's shortest bench was run once at two of them, outside CI, on the commits named in each row:

| Crossing | Models | Temperature | VDD | rspread, cspread | Corner name |
|---|---|---|---|---|---|
| slow and cold | SS | −40 C | 0.665 V | 1.15, 1.10 | `ss_cold` |
| fast and hot at low supply | FF | 125 C | 0.665 V | 0.85, 0.90 | `ff_hot` |

The names are defined in benches/lib/spice.py for runs outside sign-off (ECPLL_CORNER). Where a bench keys a table by corner name (step limits, band guesses, the spacing bench's band), it takes the entry of the crossing's process corner. The third crossing, the loop filter's passives against the transistors, is taken in the loop model below. Every figure is from schematic transistors (ASAP7 models, ideal R and C, the stated wire loads at wire 1), or from the loop model with its parameters from transistor block runs, as marked. Each run was made once, with one ngspice process (ECPLL_JOBS=1) beside other designers' runs, so the CPU times carry the load of a shared machine.

## Slow and cold (ss_cold)

| Block | Command | Figures against their rows | Works | CPU (s) |
|---|---|---|---|---|
| Ring | `ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/ring/ring.py` (commit be477d1) | cover 8.04 / 7.82 / 6.93 % (≥ 0); overlap 150.9 % (≥ 30); reach 3.35 / 3.21 / 2.88 % (≥ 0); Kvco/f 0.469 to 0.614 /V over the targets, both CTR ends and both window levels (≥ 0.35), ratio 1.31 (≤ 1.4); CTR step 0.191 % (≤ 0.25), smallest step 0.115 % (≥ 0); CTR range −18.3 / +16.7 % (±25, missed as at every corner); drift 11.4 / 8.7 / 6.8 % (≥ 0); bands 11 / 5 / 1 | yes, CTR range as at the corners | 1774 |
| Bias and pump | `ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/bias/bias.py` (commit fdb29f4) | icp_weight 3.56 % (≤ 5); release_step 0.022 mV (≤ 10); ctr_glitch 0.162 % (≤ 0.25); ctr_kick 9.3 ps (≤ 50); bias_settle 0.0011 % (≤ 0.5) | yes | 113 |
| Combiner | `ECPLL_CORNER=ss_cold ECPLL_BAND=1 ECPLL_JOBS=1 python3 benches/spacing/spacing.py` (seeds 2601 to 2605, commit fdb29f4) | spacing 4.83 ps (≤ 6), ring 500.1 MHz at VCTRL 0.330 V in band 1 | yes | 356 |
| Output buffer | `ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/duty/duty.py` (wire 1, seeds 4501 to 4503, commit 730da19) | duty error after trim 0.77 % (≤ 2, stretch ≤ 1); before trim 1.98 %; no trim failure, 27 codes of range left; CLKOUT 20 to 80 % edges 16.4 / 17.5 ps | yes | 547 |
| Divider | `python3 design/devrun.py design/divider_tb.sp --corner ss_cold --set FREQ=720e6 ...` at N = 3, 4 and 5 (PHASE1 0.25, PHASE2 0.75, TMAX 2p, commit fdb29f4), read with `python3 design/devmeasure.py divide` | exactly N CK periods in every FB period, first FB edge on the second CK edge after each release, no FB edge in reset, FB 51 ps after its CK edge | yes | 25, 31, 36 |
| Detector and pump, loop model | `ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/model/model_bench.py` (commit fa6624f; model from transistor block runs) | reset pulse 88.2 ps; Icp 25.29 / 25.20 µA at 0.28 / 0.42 V; bandwidth 3.30 to 5.82 MHz (2.5 to 6); peaking 0.89 dB (≤ 1.5); lock 4.30 µs (≤ 5); loop gain 0.84 to 1.39 | yes | 346 |
| Window comparator | already run (vwin notes, results table) | narrowest window 101.0 mV (≥ 60), power 1.44 µW (≤ 5) | yes | 684 |
| PERR window | already run (detector notes) | no PERR up to 343 ps, against at most 250 ps | **no** | 254 to 276 |

The spacing bench was first run with the ss band (band 2, `ECPLL_CORNER=ss_cold ECPLL_JOBS=1 python3 benches/spacing/spacing.py`). It stopped, as it must, because band 2 needs 0.437 V for 500 MHz at this crossing, outside the centring window, so the run above names band 1, the band the ring bench picks there for 4.5 GHz.

## Fast and hot at low supply (ff_hot)

| Block | Command | Figures against their rows | Works | CPU (s) |
|---|---|---|---|---|
| Ring | `ECPLL_CORNER=ff_hot ECPLL_JOBS=1 python3 benches/ring/ring.py` (commit be477d1) | cover 6.55 / 6.61 / 5.69 %; overlap 173.7 %; reach 3.85 / 4.05 / 4.05 %; Kvco/f 0.434 to 0.532 /V, ratio 1.23; CTR step 0.191 %, smallest 0.110 %; CTR range −19.0 / +16.9 % (missed as at every corner); drift 15.4 / 14.8 / 15.3 %; bands 30 / 19 / 13 | yes, CTR range as at the corners | 1511 |
| Bias and pump | `ECPLL_CORNER=ff_hot ECPLL_JOBS=1 python3 benches/bias/bias.py` (commit fdb29f4) | icp_weight 3.89 %; release_step 0.026 mV; ctr_glitch 0.061 %; ctr_kick 9.0 ps; bias_settle 0.0026 % | yes | 83 |
| Combiner | `ECPLL_CORNER=ff_hot ECPLL_JOBS=1 python3 benches/spacing/spacing.py` (band 12, the ff band, commit 730da19) | spacing 4.55 ps (≤ 6), ring 499.9 MHz at 0.311 V | yes | 604 |
| Output buffer | `ECPLL_CORNER=ff_hot ECPLL_JOBS=1 python3 benches/duty/duty.py` (wire 1, commit 730da19) | duty error after trim 0.54 %; before trim with ideal tap phases 1.55 %; no trim failure, 28 codes left; edges 11.7 / 12.5 ps | yes | 526 |
| Divider | as above with `--corner ff_hot` | exactly N, first edge on the second CK edge, none in reset, FB 40 ps after CK | yes | 25, 30, 38 |
| Detector and pump, loop model | `ECPLL_CORNER=ff_hot ECPLL_JOBS=1 python3 benches/model/model_bench.py` (commit be477d1, before either model bench mend, neither of which it needed) | reset pulse 88.7 ps; Icp 35.3 / 35.1 µA; bandwidth 3.26 to 4.78 MHz; peaking 1.28 dB; lock 3.24 µs; loop gain 0.85 to 1.19 | yes | 369 |
| Window comparator | already run (vwin notes) | narrowest window 99.3 mV, power 2.36 µW | yes | 221 |
| PERR window | already run (detector notes) | 99 ps, against at least 150 ps | **no** | 254 to 276 |

The ring's Kvco/f at both crossings was also run earlier with design/ring_kvco.py in the corners' own bands (ring notes). The ring bench's figures above come from the bands it picks at the crossing itself.

## Passives against transistors

The loop filter's R and C1 (with C2, of the same kind) were set at both ends of their spread with the lowest and the highest loop gain measured, in the loop model (`python3 design/passives_crossing.py ss=... ff=... ss_cold=... ff_hot=...` on the stdout of the model bench runs at ss, ff and both crossings, commit fdb29f4). Icp·R is held as R moves, because IREF comes from a resistor of R's kind. The lowest gain, 0.799, is at ss (N = 4, VCTRL 0.42 V, Icp at −3 sigma), and the highest, 1.392, at ss_cold (N = 4, 0.28 V, Icp at +3 sigma). The tt model bench was not run again, because its gains (0.91 to 1.30 in the sign-off run of 3d26f4d) lie inside these.

| Gain, R, C1 | Bandwidth (MHz) | Peaking (dB) | Lock (µs) |
|---|---|---|---|
| 0.799, R −15 %, C −10 % | 3.06 | 1.34 | 3.47 |
| 0.799, R −15 %, C +10 % | 3.06 | 1.15 | 3.83 |
| 0.799, R +15 %, C −10 % | 3.07 | 1.07 | 4.04 |
| 0.799, R +15 %, C +10 % | 3.11 | 0.92 | 4.51 |
| 1.392, R −15 %, C −10 % | 5.80 | 0.92 | 3.27 |
| 1.392, R −15 %, C +10 % | 5.85 | 0.80 | 3.52 |
| 1.392, R +15 %, C −10 % | 5.86 | 0.75 | 3.67 |
| 1.392, R +15 %, C +10 % | 5.82 | 0.68 | 4.02 |
| Rows | 2.5 to 6 | at most 1.5 | at most 5 |

Every case holds its rows. The closest are the highest bandwidth, 5.86 MHz against 6, and the peaking at low gain with fast passives, 1.34 dB against 1.5. The model bench runs behind the table took 339 s at ss and 472 s at ff (`ECPLL_CORNER=ss|ff ECPLL_JOBS=1 python3 benches/model/model_bench.py`, commit fdb29f4), and gave the same bandwidth, peaking and lock figures as the sign-off run of 3d26f4d within 0.02 MHz, 0.01 dB and 0.01 µs.

## What the crossings showed

Two bench faults appeared at slow and cold and were mended in the benches, not in the blocks. The model bench's detector run found no operating point on REF, as the window deck once did, and is now run once more with that deck's iteration limits and node shunt. The pump deck's operating point settled with PRESETB at 0.05 V in place of VDD, so the preset gates conducted and VCTRL leaked to VMID. The sink then read 16.7 to 77.9 µA over the window while the sink device itself carried 25.2 µA. The deck now guesses the preset drivers' outputs, and at tt, ss and ff the pump currents and seeds came out the same within 1e-6 of their values before.

The loop gain leaves the planned window of 0.8 to 1.25 at the crossing (0.84 to 1.39 at ss_cold, 0.80 to 1.35 over the corners). Kvco/f over the corners and both crossings spans 0.407 (ss, sign-off run of 3d26f4d) to 0.614 /V (ss_cold, CTR 255), 1.51 to 1, beyond the 1.4 to 1 that the architecture asks over corners and crossings together, although each run alone holds its ratio row. The rows that the window protects still hold in the passives crossing above.

The PERR window is the one block that fails at the crossings, as recorded in the detector notes. A window made from the detector's own gates moves with gate delay, which the crossings separate from the ring's.

The bias bench at both crossings puts the slow part of a 70 mV supply step at 427 and 410 ps of phase error (ss_cold, ff_hot), and the largest step without PERR by the slow part alone at 7.4 and 7.9 mV (design review P2, Q4, outside the specification's rows).

## Not run

- tt was not run again for the passives crossing (reason above). The model bench's noise budget runs at tt only, so no jitter figure exists at the crossings.
- The duty and spacing benches were run at wire 1 only, one seed set each.
- The divider was run at 720 MHz only, above the highest clock that a disturbance can give before LOL (the ring bench's bound, 5.14 and 5.18 GHz at CLKOUT, 571 and 576 MHz at the ring), not across its range. The vwin bench, the ring's Kvco/f in the corners' bands and the PERR window were not run again; their figures are from the block notes.
- Other crossings (for example ss at 0.735 V and −40 C, or tt at the supply ends) were not run.
