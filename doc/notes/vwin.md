# VCTRL window comparator

The window comparator tells the centring logic whether VCTRL has left the window of 0.28 to 0.42 V. It compares VCTRL with two taps of a resistor ladder in two continuous-time comparators, and two flip-flops sample the decisions on the REF rising edge, so VHI and VLO are full logic levels that hold for the whole REF cycle. The block is `vwin` in blocks/vwin.sp, built from the `vwin_*` cells, and it sits in the analog top (blocks/ecpll_analog.sp) on VCTRL and the VDDA supply.

## Ports

| Port | Dir | Function |
|---|---|---|
| VCTRL | in | loop filter node, loaded by two PMOS gates of 32 fins and 0.15 fF of wire |
| REF | in | 100 MHz reference, one one-fin inverter of load |
| VHI | out | high when VCTRL was above 0.6 VDD (0.42 V at 0.70 V) at the last REF rising edge |
| VLO | out | high when VCTRL was below 0.4 VDD (0.28 V at 0.70 V) at the last REF rising edge |
| VDD, VSS | supply | |

The block takes neither VMID nor an IREF-derived current. Its thresholds are a ratio of its own supply and its bias current only sets the comparators' speed, so it needs no input from the bias block.

## Thresholds

The ladder (cell vwin_bias) is three ideal resistors of 280, 140 and 280 kohm from VDD to VSS, which draws 1 uA and puts the taps at 0.6 and 0.4 of VDD with 120 kohm at each tap. Resistor spread cancels in the ratio. The taps move with the supply by 5 % either way, so at 0.665 V the window is 0.266 to 0.399 V and at 0.735 V it is 0.294 to 0.441 V. We chose this on purpose. The pump's upper compliance is set by the headroom of its PMOS source below VDD and so moves with the supply too, and a ratio window keeps its margin to both compliance ends.

An absolute window (IREF times a resistor of the same kind, which cancels the resistor spread) was considered and rejected. The mirror that copies a sub-microamp current into the ladder works near threshold, where 25 mV/sqrt(fins) of device offset becomes tens of percent of current and so tens of millivolts of threshold. That is an estimate from gm/Id, not a simulation.

## Comparators

Each comparator (cell vwin_comp) is a two-stage amplifier with no compensation, used open loop:

- a PMOS input pair of 32 fins each, with a 0.5 uA tail mirrored from the bias diode;
- an NMOS current-mirror load of 32 fins at 200n;
- an NMOS common-source second stage sized as the mirror, with a 0.25 uA PMOS load.

Because the second-stage device matches the diode of the mirror and its load carries exactly half the tail current, the amplifier balances at zero input, and the systematic offset is under 0.3 mV at every corner run (within the 0.5 mV step of the sweep, from the ratio rows of the results table). The PMOS pair runs in deep subthreshold, where its VSG is small, which leaves the tail room below VDD with the upper tap near 0.42 V. Both comparators use the same cell: the upper one takes VCTRL on its true input and the upper tap on the other, and the lower one takes them the other way round. A one-fin inverter squares each output before the flip-flop.

The bias (also in vwin_bias) is a PMOS diode of 4 fins at 500n with 700 kohm to VSS, which gives about 0.5 uA from VDD less the diode's VSG. The diode runs near threshold at tt. The voltage of PB that showed it was removed from these notes, because no committed deck writes PB. A mismatch between the diode and its copies, or a move of the current with the corner, changes the tail current and so the comparators' speed, but hardly their offset, and the mismatch runs include it.

## Sampling and timing

The flip-flops are the six-NAND edge-triggered type (vwin_nand2, vwin_nand3), clocked by REF through two one-fin inverters. At tt, VHI and VLO change 32 to 44 ps after the REF rising edge (50 % crossings in the transient of the tt run of the results table, read with `build/venv/bin/python design/devmeasure.py delay build/runs/vwin-tt/tran/vwin_tb.txt --corner tt --signal ref --to vlo --to-edge any --within 1n`, and the same with `--to vhi`). The centring logic registers VHI and VLO on the same edge, so it sees the decision of the previous edge, one REF cycle later than the sample. That cycle is small against the 64 cycles that VCTRL must stay out before a CTR step.

The comparators are continuous in time. At 4 mV of overdrive the output may need more than one REF cycle, because the first stage has about 0.25 uA to charge the 32-fin second-stage gate. In the transient bench the first REF edge after a 4 mV step (9 ns after it) is right at some corners and wrong at others, and every later edge is right. VCTRL moves far more slowly than this in lock, and near a threshold a late or uncertain decision only restarts the 64-cycle count.

## Kickback and input current

Nothing clocked reaches VCTRL. The REF edges drive only the flip-flops, which sit behind the second stage and the squaring inverter, so the input gates see no edge. The bench reads the current into the VCTRL pin through a 0 V source while the pin sits at 0.35 V on the loop filter (cell lpf, with 100 ohm to the staircase source). The charge over each half of the REF cycle is a few zeptocoulombs, and it has the same sign in both halves, so it is the gate leakage of the input devices and no edge-related kick can be told from it. At most 6.5 zC was seen (ff at 125 C, the ff_hot run of the results table, figures kick_rise_fc and kick_fall_fc). Against the pump's charge per cycle in lock (40 uA for the 80 ps overlap, 3.2 fC) that is 2 x 10^-6. On C2 alone it would move VCTRL by 5.6 nV, and spread over the whole filter (43.3 pF) by 0.17 nV (kick_of_pump_pct, kick_c2_uv and kick_filter_uv of the same run). The leakage of at most 1.3 pA (input_current_na) would need a static phase offset of 1.3 pA / 40 uA of the 10 ns period, 0.3 fs, to be cancelled by the pump.

## Results

All figures come from schematic transistors (ASAP7 models, ideal R and C, wire loads of 0.15 fF on every local net), run with `ECPLL_CORNER=C build/venv/bin/python benches/vwin/vwin.py` for C = tt, ss, ff and the two crossings ss_cold (ss models, 0.665 V, -40 C, slow passives) and ff_hot (ff models, 0.665 V, 125 C, fast passives), which the script defines for runs outside sign-off. Thresholds are taken from a DC sweep of VCTRL in 0.5 mV steps, with the decision read at the squaring inverter (benches/vwin/vwin_dc.sp). The random offset is the sample sigma over 20 named seeds (7101 to 7120), each a copy of the block with delvtrand on every one of its 75 devices at 25 mV/sqrt(fins), swept in its own deck. The transient (benches/vwin/vwin_tb.sp) drives REF through a two-fin inverter with 20 ps edges, loads VHI and VLO with a two-fin inverter input and 0.15 fF each, and steps VCTRL through the filter to 4 mV on each side of the two thresholds found by the sweep, three REF cycles a level.

Every column was run again for these notes (`ECPLL_CORNER=C build/venv/bin/python benches/vwin/vwin.py`, one corner after another on one core), and every figure the bench prints agrees with its column as given before within its last digit. The CPU times of these runs are 1.5 to 1.9 times those given before, because the machine was shared with other runs, and the table gives the new ones. Each row is one figure the bench prints by name (thl_v, thh_v, the two ratios and errors, thl_sigma_mv, thh_sigma_mv, the worst seeds, window_min_mv, the decision counts, outputs_held, kick_rise_fc, kick_fall_fc, input_current_na and power_uw), and the charge and current rows are those figures in zC and pA.

| Figure | tt, 0.70 V, 25 C | ss, 0.665 V, 125 C | ff, 0.735 V, -40 C | ss, 0.665 V, -40 C | ff, 0.665 V, 125 C |
|---|---|---|---|---|---|
| Lower threshold (V) | 0.2802 | 0.2662 | 0.2942 | 0.2657 | 0.2662 |
| Upper threshold (V) | 0.4202 | 0.3988 | 0.4412 | 0.3992 | 0.3987 |
| Ratio to VDD, lower / upper | 0.4003 / 0.6003 | 0.4004 / 0.5996 | 0.4003 / 0.6003 | 0.3996 / 0.6004 | 0.4004 / 0.5996 |
| Error against 0.28 / 0.42 V (mV) | +0.2 / +0.2 | -13.8 / -21.2 | +14.2 / +21.2 | -14.2 / -20.8 | -13.7 / -21.2 |
| Random offset sigma, lower / upper (mV) | 11.3 / 7.9 | 11.5 / 7.8 | 11.3 / 7.9 | 11.3 / 7.9 | 11.6 / 7.7 |
| Worst seed, lower / upper (V) | 0.3083 / 0.4382 | 0.2948 / 0.4168 | 0.3222 / 0.4597 | 0.2938 / 0.4178 | 0.2954 / 0.4162 |
| Narrowest window over the seeds (mV) | 107.5 | 100.0 | 114.5 | 101.0 | 99.3 |
| Sampled decisions right, later edges | 11 of 11 | 11 of 11 | 11 of 11 | 11 of 11 | 11 of 11 |
| Sampled decisions right, first edge at 4 mV | 2 of 4 | 2 of 4 | 3 of 4 | 2 of 4 | 4 of 4 |
| Outputs held through each cycle | yes | yes | yes | yes | yes |
| Charge into VCTRL, rising / falling half cycle (zC) | -3.4 / -3.5 | 5.2 / 5.2 | -5.0 / -4.3 | -3.5 / -3.5 | 6.4 / 6.5 |
| DC current into VCTRL (pA) | -0.68 | 1.05 | -0.93 | -0.70 | 1.29 |
| Power at 100 MHz (uW) | 1.97 | 1.70 | 2.50 | 1.44 | 2.36 |
| CPU time of the bench (s) | 243 | 207 | 465 | 684 | 221 |

Each threshold is within 0.3 mV of its ratio of VDD at every corner, so the error against 0.28 and 0.42 V is the supply alone: 0.4 and 0.6 of 0.665 V are 0.266 and 0.399 V, and of 0.735 V 0.294 and 0.441 V. The random sigma hardly moves with the corner, because both the input pair and the mirror stay in subthreshold, where the offset is the threshold difference itself. The charge rows are the integral of the VCTRL pin current over each half of cycle 1 (VCTRL at 0.35 V), and the power row is the block's own supply over that cycle.

## What the window needs

The window only has to keep VCTRL in the middle of its range. We hold it to three rules at every corner, with each threshold taken at its worst seed or at three sigma from its nominal value, whichever is further. The rows below are that arithmetic on the threshold, sigma and worst-seed rows of the results table. At every corner the worst seed lies within three sigma, so each row is a nominal threshold moved by three sigma:

- both thresholds stay inside the pump compliance of 0.20 to 0.50 V with at least 20 mV to spare;
- the window never closes, and stays at least 60 mV wide, about eight CTR steps of VCTRL (one step of 0.25 % of f moves VCTRL by about 7 mV at 0.35 /V);
- the lower threshold stays below VMID and the upper one above it, so the preset point lies inside the window.

All three hold at every corner and crossing that was run (the 0.20 and 0.50 V limits are held at 0.735 V too, where the pump has more room):

| Rule | tt, 0.70 V, 25 C | ss, 0.665 V, 125 C | ff, 0.735 V, -40 C | ss, 0.665 V, -40 C | ff, 0.665 V, 125 C |
|---|---|---|---|---|---|
| Lowest lower threshold, margin above 0.20 V (mV) | 0.246 V, 46 | 0.232 V, 32 | 0.260 V, 60 | 0.232 V, 32 | 0.231 V, 31 |
| Highest upper threshold, margin below 0.50 V (mV) | 0.444 V, 56 | 0.422 V, 78 | 0.465 V, 35 | 0.423 V, 77 | 0.422 V, 78 |
| Narrowest window, both thresholds moved inward (mV) | 82 | 75 | 89 | 76 | 75 |
| Highest lower / lowest upper threshold (V) | 0.314 / 0.397 | 0.301 / 0.375 | 0.328 / 0.418 | 0.300 / 0.376 | 0.301 / 0.376 |

VMID is 0.342, 0.333 and 0.354 V at tt, ss and ff (the results of the bias generator's notes), so it lies inside the narrowest window at each corner.

## Power

The block draws 1 uA in the ladder, 0.5 uA in the bias diode and 0.75 uA in each comparator, about 3 uA in all. The flip-flops and the REF buffer add little at 100 MHz. The power row above is the average over one REF cycle with VCTRL at 0.35 V, including the REF buffer.

## Design failures

The figures measured on earlier versions of the block were removed from this section, because the scripts that measured them were not kept.

**StrongARM kickback through the preamplifier.** The first version was a resistor-loaded PMOS preamplifier (400 kohm loads, 0.5 uA) followed by a PMOS-input StrongARM latch and a NOR latch on each threshold. At tt, each REF edge kicked the preamplifier outputs by a large part of the supply, because the StrongARM tail swings its input pair's gates through their gate-source capacitance, and the kick reached the ladder taps through the preamplifier's own 16-fin input devices and moved the upper tap far above its 0.42 V for about a nanosecond. A bigger capacitor on those nodes would have slowed them into the next sample and left a memory of the last decision. The fix was to drop the clocked comparator altogether: the comparators are continuous and only the flip-flops see REF.

**Threshold spread of the first sizing.** With a 16-fin input pair and a 4-fin mirror, both thresholds spread well beyond the present figures over the same 20 seeds at tt, because in subthreshold the mirror's offset counts as much as the pair's. Going to 32 fins for the pair, the mirror and the second stage brought this to 11.3 and 7.9 mV (results table).

**DC sweeps that lost convergence.** A DC sweep that held the nominal block and ten mismatch copies side by side failed where one of the comparators flipped (gmin and source stepping both gave up, at a 0.25 mV step). Each copy now has its own deck. At ff (-40 C) one copy also failed its first operating point at the bias node, as the bias block's decks do without a shunt. Every sweep therefore has `.options rshunt=1e10`, and a sweep that still fails at 0.5 mV is run again with `itl1=1000 itl2=1000` added, then at 0.2 and 0.1 mV with the same options. A copy that fails all four tries fails the bench. The long iteration limits, not the shunt, made a sweep seven times slower: for seed 7103 at ff the sweep with the shunt alone took 3.8 s of CPU and the one with the limits 26.8 s, with the same thresholds, and without either it failed after 26.9 s. Until the shunt went into the first try, 8 of the 21 sweeps at ff failed first and were run again with both, and the failed tries took 278 of the bench's 772 CPU-s. With the shunt in every sweep 2 of 21 needed the retry and the bench took 374 CPU-s (two runs of `ECPLL_CORNER=ff build/venv/bin/python benches/vwin/vwin.py` one after the other on the shared machine). The shunt moves a threshold a little at -40 C, where the comparators' currents are smallest: the nominal block's lower threshold at ff went from 294.21 to 293.78 mV, and window_min_mv from 114.51 to 114.52 mV, while the seeds' sigma moved by 0.002 mV. At tt the lower threshold of seed 7101 moved by 0.014 mV (design runs of that seed's deck).

**Time step.** As with the other blocks, the transient aborts at the first REF edge with any largest step above 2 ps, so the transient is kept to 15 REF cycles. The output flip-flops start undefined and are given a state by .ic in the bench, because an operating point with both sides of the flip-flop at mid-supply stalls the first step.

**A time-out under sign-off.** Sign-off gives the bench 15 minutes, and starts it only when a model bench ends, with the machine full. At nice 10 and one sweep at a time, the ff bench of the clean-clone sign-off run of af509eb wrote its last line 12.7 minutes after its start, with seven of its 21 sweeps (seeds 7114 to 7120, the first of them on its second try) and the transient still to run, and never printed its cpu_s. The bench now runs at normal priority. The nominal sweep runs first, then its transient and the 20 seeds' sweeps run three at a time (ECPLL_JOBS sets the count), each seed with the same deck and retries as before. Run alone at ff (`ECPLL_CORNER=ff build/venv/bin/python benches/vwin/vwin.py`, schematic transistors) it gave window_min_mv 114.52, a lower threshold of 293.78 mV and power_uw 2.4981, as in the bench's last run at ff before the change, and thl_sigma_mv 11.317, in 328 CPU-s and about 2.5 minutes. In the clean-clone sign-off run of e7be30b the three corners took 1.6, 1.8 and 2.0 minutes of wall time.

## Open items

- The crossings were run with this block's own bench only.
- The CPU time of the bench was 3.5 to 11.5 minutes a corner on one core in this round, on a shared machine (table above). The 21 DC sweeps at ss and -40 C took most of the 684 s there, because most copies needed the retry with the shunt; with the shunt in the first try the ff bench fell from 772 to 374 CPU-s (design failures above). At tt the bench of 061c51f and the present one took 184 and 262 CPU-s, because seed 7115 now stops in its first sweep and needs the retry (16 and 32 CPU-s), and the rest is the scatter of the shared machine; window_min_mv stayed 107.5 mV and thl_sigma_mv went from 11.335 to 11.352 mV. ss and the crossings have not been run again with it.
