# ecpll clock multiplier

The ecpll makes the core clock of a many-core accelerator from a 100 MHz reference. It delivers 2.7, 3.6 or 4.5 GHz into a 50 fF load, set by a register, with flags for lock, loss of lock and a trimmed clock. It is a pre-layout design on the ASAP7 predictive FinFET PDK at 0.7 V.

A charge-pump PLL locks a nine-stage current-starved ring oscillator to the reference at N = 3, 4 or 5 times its rate, so the ring runs at 300, 400 or 500 MHz. The eighteen edges of the ring are combined by nine NAND2 gates and a NAND3/NOR3 tree into one clock at nine times the ring rate. Only the combiner and the output buffer run at the core frequency, and the detector, divider and logic run at the ring rate or below. At start-up the logic picks one of 32 ring bands by counting ring cycles against REF, releases the loop, raises LOCK and then trims the duty cycle of the running clock. After that it keeps the loop's control voltage (VCTRL) inside a window by stepping an 8-bit centring DAC (CTR), so that the band found at start-up still holds its target once the chip has warmed up or its supply has moved.

```
 REF ──► PFD ──UP/DN──► pump ──► filter ──VCTRL──┬──► ring (9 stages, BAND[4:0], CTR[7:0]) ──► combiner ──► output buffer ──► CLKOUT (50 fF)
          ▲    └─PERR─► logic             PRESET │      │ tap 0                                NAND2 x 9    enable, duty trim
          └──── FB ◄── divider /N ◄──────────────┼──────┤                                                   TRIM[5:0], detector ─DHI─► logic
                             bias: IREF mirrors, │      └─ CKR ─► logic band counter
                             ICP[4:0], VMID      └──► window comparator ─VHI/VLO─► logic centring
```

The logic is synthesisable SystemVerilog clocked by REF, with three small parts on the ring clock (the band counter, the divider release and the REF-loss detector). The analog blocks are xschem leaf cells and hand-written SPICE, simulated in ngspice.

## Where the figures come from

No layout has been drawn, so every circuit figure comes from schematic transistors (ASAP7 models, ideal resistors and capacitors that follow the corner's spread, junction areas and the stated wire loads) or from the loop model, whose parameters are taken from transistor block runs at the same corner. The logic's figures come from its self-checking bench around real-number models, and its timing and area from the OpenROAD flow. Each table below names its run by the labels in this table. ngspice devices are silent in transient, so every jitter and phase-noise figure is an estimate from simulated sensitivities and device noise, never a simulated random jitter.

| Label | Run | What it holds |
|---|---|---|
| S | the clean-clone sign-off run of .ci/run on commit 3d26f4d (43.7 minutes, SIGNOFF OPEN, 43 of 48 items) | every sign-off bench at tt, ss and ff, and the duty and spacing benches again with every wire load doubled |
| M | `ECPLL_CORNER=tt ECPLL_JOBS=1 build/venv/bin/python benches/model/model_bench.py` on commit 55ccb47 | the model bench at tt once more, for the phase-noise plot. It gave the figures of S at tt to the digits quoted here (jitter 3.678 ps) |
| D | `ECPLL_JOBS=1 make demo` on commit dcaf5af (the loop bench at tt, 1880 CPU-s) | the loop bench at tt once more, which gave the figures of S at tt to the digits quoted here (see "Trying it") |
| notes | the design runs recorded in the block notes (doc/notes), each with its command | named in each row |

The corners are tt (0.70 V, 25 C), ss (0.665 V, 125 C, resistors ×1.15, capacitors ×1.10) and ff (0.735 V, −40 C, resistors ×0.85, capacitors ×0.90). Every local net carries 0.15 fF of wire, each tap-to-combiner net 1 fF and the CLKOUT net 2 fF. "Wire 2" means every one of these doubled. Mismatch is a threshold offset of 25 mV/√fins (1 sigma) per device over fixed, named seeds.

## Operating conditions

| Parameter | Min | Typ | Max | Note |
|---|---|---|---|---|
| Supply VDD | 0.665 V | 0.70 V | 0.735 V | one supply for every block |
| Junction temperature | −40 C | | 125 C | |
| REF frequency | | 100 MHz | | duty cycle near 50 %, because PERR is retimed on the falling edge of REF |
| IREF | | 10 µA | | into the pin, from a bandgap voltage across a resistor of the same kind as the loop filter's, valid before RSTN rises |
| CLKOUT load | | 50 fF | | plus 2 fF of wire |
| Ratio N | 3 | | 5 | CLKOUT = 9 × N × f(REF) |

IREF must be valid before RSTN is released. The band search starts 0.3 µs after the reset, and a search on a bias current 38 % short ends on a wrong band (design review P3). Because the loop filter's resistor and IREF's resistor are of one kind, the loop gain does not move with the resistor spread.

## Ports

| Port | Direction | Function |
|---|---|---|
| REF | in | 100 MHz reference |
| RSTN | in | asynchronous reset, active low; the logic is released on the second REF rising edge after RSTN rises, so the first register access must come from the third |
| IREF | in | 10 µA bias current |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register writes, synchronous to REF |
| REG_RDATA[7:0] | out | read data of REG_ADDR, combinational |
| CLKOUT | out | core clock, 2.7, 3.6 or 4.5 GHz into 50 fF |
| LOCK | out | loop locked |
| LOL | out | loss of lock, sticky until cleared by a register write |
| READY | out | locked, and the duty trim is done |
| VDD, VSS | supply | 0.7 V ±5 % |

Inside the macro the analog top and the logic exchange BAND[4:0], CTR[7:0], NSEL[1:0], ICP[4:0], TRIM[5:0], PRESET, CHOP, CLKEN and RSTB one way, and FB, CKR, PERR, DHI, VHI and VLO the other. The analog top splits its supply into VDDA, VDDR, VDDD, VDDC and VDDO so that the benches can read power by block. They are one net in the product.

## Registers

| Address | Name | Access | Bits | Reset | Legal writes |
|---|---|---|---|---|---|
| 0x0 | RATIO | read, write | [1:0] NSEL: 0, 1, 2 for N = 3, 4, 5 | 2 (N = 5) | 0 to 2, and every legal write restarts the whole sequence |
| 0x1 | ICP_N3 | read, write | [4:0] pump code at N = 3, Icp = code × IREF/4 | 12 | 1 to 31 |
| 0x2 | ICP_N4 | read, write | [4:0] pump code at N = 4 | 12 | 1 to 31 |
| 0x3 | ICP_N5 | read, write | [4:0] pump code at N = 5 | 12 | 1 to 31 |
| 0x4 | STATUS | read, write 1 to clear | [0] LOCK, [1] LOL, [2] READY, [3] BAND_FAIL, [4] LOCK_TIMEOUT, [5] TRIM_FAIL, [6] BAD_WRITE | 0 | only bits 1 and 6 may be set |
| 0x5 | BAND | read | [4:0] band in use, code 0 is the fastest | 16 | none |
| 0x6 | CTR | read | [7:0] centring code | 128 | none |
| 0x7 | TRIM | read | [5:0] duty trim on the pins, bit 5 the sign | 0x20 (code 0) | none |
| 0x8 to 0xF | | | read as 0 | | none |

A write to a missing address or a read-only register, or of a value out of range, changes nothing and sets BAD_WRITE. Writing 1 to LOL clears it only once no cause of loss holds, and a restart clears every flag but BAD_WRITE. The chip does not know its corner, so the pump code is one per ratio. With the reset code 12 (30 µA) the loop gain spans 0.80 to 1.35 of nominal over the three corners, the centring window and three sigma of pump mismatch, against 0.8 to 1.25 planned, and the bandwidth and peaking limits still hold over that span (S, model bench). Every figure in this datasheet uses that code. There is no need to write the pump codes.

## Start-up and calibration

After RSTN rises, or after a write of RATIO, the logic runs the sequence below. Each step is given in REF cycles and in time at 100 MHz. The whole sequence to LOCK is budgeted at 4.1 µs in the worst case, against the specification's 5 µs.

| Step | What happens | REF cycles | Time |
|---|---|---|---|
| Bias wait | PRESET ties VCTRL to VMID and bypasses the ring's bias filters, CTR is at 128, BAND at 16 | 30 | 0.30 µs |
| Band search | five binary decisions on BAND, counting ring cycles over 16 REF cycles against 16·N for the first three and over 32 against 32·N for the last two | 127 | 1.27 µs |
| Neighbour check | one more 32-cycle count on the adjacent band, and the nearer of the two to 32·N is kept | 35 | 0.35 µs |
| Release | PRESET falls on a REF edge, and the divider is released on the ring clock so that its first FB edge comes with the next REF edge | 1 | |
| Lock | PERR clear for 32 REF cycles in a row and the last count window within 2 counts of 32·N, in either order, then LOCK rises and the clock is enabled (CLKEN) | 32 or more | 0.32 µs or more |
| Duty trim | 8 cycles of wait, then a chopped binary search on TRIM, 6 decisions in each polarity, each the majority of 16 samples after 6 cycles of wait, then READY rises | 268 | 2.68 µs after LOCK |
| Centring | CTR steps by one code when VHI or VLO has held for 64 REF cycles, at most once every 128 cycles | continuous | |

| Lock time, reset to LOCK | tt | ss | ff | Limit | Run, source |
|---|---|---|---|---|---|
| Worst ratio, worst release (target at the edge of the largest band step, lowest loop gain) | 3.66 µs | 4.57 µs | 3.13 µs | at most 5 µs | S, model bench, loop model |
| Logic bench, every lock case from reset or a ratio write | 2.81 to 3.60 µs | 2.29 to 4.16 µs (ss cold included) | 2.52 to 2.71 µs | at most 5 µs | logic bench on 64a9b1a, notes (logic), `make rtl`, real-number models |

The search leaves the ring within half a band step plus two counts of its target at VMID, and the ring reaches that far from VMID with margin at every corner (reach rows below). At tt and N = 5 the loop is then released with up to 3.2 % of frequency error and pulls in within 1.5 µs (M, loop model). The first count windows are short, and the count windows run while PERR is watched, which keeps the worst case inside 5 µs.

The trim search runs once with the detector's comparator inputs straight (CHOP low) and once with them swapped (CHOP high), and the logic applies the mean of the two end codes, which cancels the comparator's offset. A search that ends at either end of the range keeps that end code, sets TRIM_FAIL and leaves READY low with the clock running.

While locked, centring steps CTR when VCTRL stays outside 0.28 to 0.42 V (0.4 and 0.6 of VDD). A step reaches the ring as a first-order ramp of 6.6 µs through one filter on the DAC's summed current, so the loop follows it with a phase error of about 9 ps (CTR kick below), far inside PERR. The logic bench's plot of CTR tracking a slow drift is doc/plots/ctr_tracking.png.

### Loss of lock and restarts

| Cause of LOL | Condition | LOCK and READY |
|---|---|---|
| PERR | UP or DN outlasts the PERR window in four REF cycles in a row | drop |
| Count | a count window more than 2 counts off 32·N | drop |
| REF loss | no REF edge for 64 ring cycles | drop at once, without a REF edge |
| CTR end | CTR at 0 or 255 with VCTRL still outside the window | stay |
| Lock timeout | LOCK not up 8 µs after RSTN or a ratio write (LOCK_TIMEOUT is set with it) | stay low |

The PERR, count and REF-loss causes are armed at the first LOCK after a reset or a ratio write and stay armed until the next restart, so acquisition never sets LOL. Once armed, a loss drops LOCK, and LOCK rises again by the lock rule once the loop is back, while LOL stays set until it is cleared. After the neighbour check, a count further from 32·N than a band's reach sets BAND_FAIL, and LOCK does not rise.

A write of RATIO restarts the whole sequence with CLKEN low, PRESET on, CTR at 128 and the timers cleared, during the search or after LOCK, and NSEL takes the new ratio in that same cycle, so the divider never runs at the new ratio with LOCK up (design review P5). READY falls with LOCK. The sequencer also restarts by itself, keeping the sticky flags, after LOCK_TIMEOUT or BAND_FAIL, and when LOCK has stayed low for 8 µs after it was up (design review Q1). LOCK_TIMEOUT counts only from RSTN or a ratio write, so a chip that never locks still reports LOCK_TIMEOUT and LOL.

| Case | Logic-bench case | Result | Run, source |
|---|---|---|---|
| Ratio write after LOCK, N = 4 then 5 | ratio_after_lock | LOCK 3.40 µs after the write | notes (logic), `make rtl`, real-number models |
| Ratio write on the edge at which LOCK is due | ratio_write_at_lock_edge | LOCK and CLKEN stay low, LOCK 3.26 µs after the write | notes (logic), `make rtl` |
| REF stopped for 2 µs after READY | ref_stop | LOCK and READY low and LOL set during the stop, LOCK again 2.34 µs after REF returns | notes (logic), `make rtl` |
| Ring 12 % slow after LOCK, beyond the reach of VCTRL | lol_from_count_window | the count windows set LOL and drop LOCK, LOCK returns once the ring is restored | notes (logic), `make rtl` |
| Target below the lowest band and above the highest | below_lowest_band, above_highest_band | BAND_FAIL, LOCK_TIMEOUT and LOL at 8 µs | notes (logic), `make rtl` |
| IREF 38.7 % low until 1 µs after RSTN, N = 3, 4, 5 (P3) | iref_before_lock_n3, _n4, _n5 | the first search ends in BAND_FAIL, one automatic restart, LOCK 3.40, 4.27 and 4.29 µs after the current arrives, no register write | logic bench on 64a9b1a, `make rtl`, real-number models |
| IREF arriving 2 µs after the first LOCK, N = 3, 4, 5 (Q1) | iref_after_lock_n3, _n4, _n5 (N = 5 at ff) | LOCK falls and LOL is set when the current arrives, LOCK returns 10.92, 11.37 and 10.80 µs later through the 8 µs restart, no LOCK_TIMEOUT | logic bench on 64a9b1a |
| Slow and cold (ss, ring at −40 C), PERR window 343 ps, N = 5, nine release phases with the ring rate stepped by 0.01 % | perr_clear_ss_cold_n5 | LOCK 2.29 to 2.40 µs, no LOL, LOCK_TIMEOUT or restart; 2 of the 9 releases keep PERR clear until LOCK | logic bench on 64a9b1a |
| Target that no band reaches | never_locks | 11 automatic restarts in 20 µs, BAND_FAIL, LOCK_TIMEOUT and LOL set and kept | logic bench on 64a9b1a |
| The same cases driven by the C driver (sw/), IREF at 1, 5 and 10 µs | driver test under Verilator | all pass, LOCK without a register write | `make sw-test` on 64a9b1a, real-number models |
| One REF edge missing while locked (P4) | ref_missing_edge | PERR for 142 REF cycles, LOL set, LOCK and READY dropped once, LOCK back after 1.77 µs without a write, ring (and CLKOUT) from +0.94 to −5.54 % of its target | logic bench on 64a9b1a, N = 5, tt |
| One extra REF edge while locked (P4) | ref_extra_edge | PERR for 12 REF cycles, LOL set, LOCK and READY dropped once, LOCK back after 0.84 µs without a write, ring (and CLKOUT) from +3.60 to −0.74 % of its target | logic bench on 64a9b1a, N = 5, tt |

One missing or extra REF edge is a cycle slip for a phase-frequency detector. PERR holds for many REF cycles, LOL is set and the loop relocks by itself. Meanwhile CLKOUT stays inside the frequency bound given under "Supply and disturbances", which is what the cores' timing must allow for until software has seen LOL.

## Electrical characteristics

### Closed loop at 4.5 GHz on transistors

The loop bench locks the loop at N = 5 at every corner from the band and VCTRL that its own ring block runs give, with the register block's pump code. Its settling run has the detector, pump, filter and bias on transistors and the ring and divider as a phase integrator fitted to their block runs at the corner. It settles a 1 ns REF step over 1.2 µs. Its ten-cycle run holds every analog block on transistors for three REF cycles from the preset and ten after a 1 ns REF step, with the preset's own drift fitted on the three cycles before the step and taken off.

| Figure | tt | ss | ff | Limit | Run, source |
|---|---|---|---|---|---|
| Locked (settling run locked, 5 ring cycles in each REF and FB period, correction of the right sign) | yes | yes | yes | yes | S, loop bench, transistors |
| Settling run, worst phase error over the last 20 REF cycles | 32.3 ps | 40.1 ps | 22.1 ps | under 50 ps | S, loop bench, transistors with a fitted ring |
| Ten-cycle run, mean VCTRL after the step and shift of the last FB edge, less the drift | −17.4 mV, +1003 ps | −18.8 mV, +929 ps | −17.6 mV, +1006 ps | negative, positive | S, loop bench, transistors |
| Model against transistors on the phase step response, worst of both runs | 14.5 % | 12.0 % | 15.1 % | at most 20 % | S, loop bench, transistors and loop model |
| Band, VCTRL and Kvco at lock (ring rate) | 6, 0.319 V, 270.5 MHz/V | 2, 0.393 V, 228.9 MHz/V | 13, 0.371 V, 267.1 MHz/V | | S, loop bench, transistors |
| Whole loop on transistors over 0.6 µs at tt: phase error at 580 ns, and the largest difference from the settling run over 59 REF edges | −62.5 ps (settling run −61.3 ps), 2.85 % of the step | | | | `make loop-full` on db87e08 (doc/loop_full.md), 4082 CPU-s for the transient |

### Loop dynamics

| Figure | tt | ss | ff | Limit | Run, source |
|---|---|---|---|---|---|
| Closed-loop bandwidth, lowest / highest over ratios, VCTRL 0.28 and 0.42 V, Icp ±3 sigma | 3.54 / 5.41 MHz | 3.11 / 4.79 MHz | 3.48 / 5.61 MHz | 2.5 to 6 MHz | S, model bench, loop model |
| Peaking, worst | 1.00 dB | 0.92 dB | 1.23 dB | at most 1.5 dB | S, model bench, loop model |
| Loop gain against nominal, code 12 | 0.91 to 1.30 | 0.80 to 1.16 | 0.90 to 1.35 | 0.8 to 1.25 planned | S, model bench, loop model |
| Random UP/DN mismatch of the pump (1 sigma, 20 seeds) | 5.82 % | 4.56 % | 7.20 % | | S, model bench, transistors |
| Static phase offset (3 sigma of the mismatch) | 14.5 ps | 16.0 ps | 13.3 ps | | S, model bench, loop model |
| Reference spur at CLKOUT (3 sigma of the mismatch) | −87.9 dBc | −88.0 dBc | −88.6 dBc | | S, model bench, loop model |
| PERR window (UP or DN pulse that raises PERR) | 188.5 ps | within 183 to 192 ps | within 183 to 192 ps | 150 to 250 ps planned | notes (pfd), window bench design/pfd_window.py, transistors |

The pump's reset pulse is 83 ps at tt (M), so PERR fires for a phase offset of about the window less that pulse.

### Jitter and phase noise

Integrated jitter from 100 kHz to 25 MHz at 4.5 GHz, estimated by the loop model from ngspice .noise of the blocks and the ring's impulse sensitivity at tt (S, model bench, and M gives the same figures). The sources add in power, and each is given beside its share of the architecture's budget.

| Source | Jitter | Budget |
|---|---|---|
| Ring bias (both bias lines as one .noise output) | 3.46 ps | 3.0 ps |
| Loop filter | 0.92 ps | 0.9 ps |
| Ring devices (impulse sensitivity and device noise) | 0.72 ps | 0.8 ps |
| Pump (white part through its on-time, flicker by the duty squared) | 0.44 ps | 0.7 ps |
| Reference at −150 dBc/Hz | 0.17 ps | 0.2 ps |
| Combiner | not simulated | 0.3 ps |
| Output buffer | not simulated | 0.3 ps |
| Total of the simulated sources | 3.68 ps | at most 5 ps (stretch 4 ps) |

The combiner's and the output buffer's jitter are not simulated. Their devices are silent in transient and no .noise run covers them yet, so they are not in the 3.68 ps. Supply noise is outside the specification's figure too. The model gives 0.024 ps of jitter per nV/√Hz of white supply noise, from a ring pushing of −0.175 % per 10 mV within a few nanoseconds (S, model bench). The slow part of the supply response is under "Supply and disturbances". doc/plots/phase_noise_tt.png shows L(f) by source.

### Duty cycle and offsets

The duty bench runs the nine tap buffers, the combiner and the output buffer into 50 fF on transistors with mismatch on all 313 devices, over seeds 4501, 4502 and 4503. It feeds the taps from ideal 500 MHz phases through real bench drivers and runs the logic's chopped trim search with one comparator decision per code, each from a restart with the detector's filters preset to that code's settled values (S, duty bench, transistors).

| Corner, wire | Duty before trim with ideal tap phases, 4501 / 4502 / 4503 | End codes CHOP low, CHOP high | Applied code | Duty after trim | Worst error after trim | Codes left |
|---|---|---|---|---|---|---|
| tt, 1 | 48.31 / 48.79 / 50.05 % | +1 / +7 / −1, +6 / −3 / −3 | +4 / +2 / −2 | 49.70 / 49.52 / 49.34 % | 0.66 % | 27 |
| tt, 2 | 48.63 / 49.16 / 50.47 % | −1 / +6 / −1, +6 / −5 / −5 | +3 / +1 / −3 | 49.68 / 49.52 / 49.41 % | 0.59 % | 28 |
| ss, 1 | 45.38 / 46.13 / 47.90 % | +9 / +14 / +7, +14 / +4 / +1 | +12 / +9 / +4 | 49.59 / 49.46 / 49.39 % | 0.61 % | 19 |
| ss, 2 | 45.77 / 46.54 / 48.40 % | +7 / +13 / +5, +14 / +2 / −1 | +11 / +8 / +2 | 49.63 / 49.51 / 49.15 % | 0.85 % | 20 |
| ff, 1 | 50.03 / 50.40 / 51.31 % | −3 / +2 / −1, +1 / −7 / −9 | −1 / −2 / −5 | 49.66 / 49.65 / 49.54 % | 0.46 % | 26 |
| ff, 2 | 50.19 / 50.58 / 51.48 % | −5 / +2 / −2, +1 / −8 / −9 | −2 / −3 / −5 | 49.47 / 49.45 / 49.73 % | 0.55 % | 26 |

The limit is 50 ± 2 % after trim at every corner and both wire loads (stretch ±1 %), and every case meets the stretch figure. No search saturated, so TRIM_FAIL stayed clear. The two polarities' end codes lie up to 11 codes apart, which is twice the comparator's own offset, and their mean cancels it. What remains after trim is the detector's balance point and the step. The detector balances at a CLKOUT duty 0.39, 0.45 and 0.31 % below 50 % at tt, ss and ff at wire 1, and within 0.31 to 0.50 % below it over all six corner-runs. The trim spans −10.6 to +11.3 % in monotonic steps of 0.340 to 0.392 % at every corner and both wire loads (notes (outbuf), design/outbuf_trim.py, transistors).

Note that the ring's own difference between rising and falling stage delays is not in these figures, because the bench feeds the taps from ideal phases. The before-trim column is therefore not the chip's untrimmed duty, and how many trim codes the ring's own edges take has not been measured.

The whole chopped search was also run once at the REF rate on transistors, from a stopped clock, with the logic's own trim search in the run. It applied the same code and gave the same duty as the duty bench for that seed. Its last decision in each polarity fell one code further out than the duty bench's, which the average of the two polarities takes out.

| Trim search at the REF rate on transistors, from a stopped clock at tt | Result | Run |
|---|---|---|
| End codes CHOP low / high, applied code, TRIM_FAIL, duty after trim (last REF cycle), DONE after CLKEN | 0 / +7, +4, 0, 49.70 % (48.31 % at code 0 with ideal tap phases), 2.662 µs | `make duty-ref` on fe32367 (doc/notes/duty.md), seed 4501, tt, transistors with the trim logic in the run, 8727 CPU-s |

### Output clock

| Figure | tt | ss | ff | Limit | Run, source |
|---|---|---|---|---|---|
| CLKOUT 20 to 80 % rise / fall, wire 1 | 13.1 / 13.9 ps | 21.1 / 21.1 ps | 8.6 / 9.4 ps | 25 ps planned | S, duty bench, transistors |
| Same at wire 2 | 13.5 / 14.3 ps | 21.8 / 21.8 ps | 8.8 / 9.7 ps | 25 ps planned | notes (wire2x), duty bench on b7f0994, transistors |
| Delay from the combined clock (CKC) to CLKOUT, wire 1 / 2 | 82.0 / 84.8 ps | 104.4 / 108.3 ps | 67.1 / 69.5 ps | | S for wire 1, notes (wire2x) for wire 2, duty bench, transistors |
| Edge spacing against a ninth of the ring period, worst of seeds 2601 to 2605, wire 1 / 2 | 4.86 / 4.95 ps | 3.94 / 3.91 ps | 5.68 / 5.66 ps | at most 6 ps at ss | S, spacing bench, transistors (tt and ff: notes, design runs of the same bench) |

The spacing row is judged at ss only. At ff the same seeds give 5.68 ps, close to the 6 ps that ss is held to. Doubling the wire loads moves the spacing by less than 0.1 ps, because every tap sees the same added load.

### Power

Supply power at 4.5 GHz (N = 5) in lock, averaged over the three REF cycles before the step of the ten-cycle run (S, loop bench, transistors).

| Block | tt | Budget |
|---|---|---|
| Ring with its bias, V-to-I, CTR DAC, banks and taps | 6.45 mW | 7.0 mW |
| Output buffer with the duty corrector, detector and the 50 fF load | 0.19 mW | 0.5 mW |
| Detector, pump, filter, bias and window comparator | 0.17 mW | 0.3 mW |
| Combiner | 0.056 mW | 0.2 mW |
| Divider | 0.001 mW | 0.05 mW |
| Logic, the flow's estimate with its default switching activity, slow / fast Liberty | 0.14 / 0.22 mW (flow notes, on df7bfc8, not a simulation) | 0.5 mW |
| Analog total | 6.86 mW | at most 12 mW at tt |

The analog total is 5.63 mW at ss and 9.34 mW at ff in the same run. The ring block draws 6.56, 5.23 and 8.78 mW at tt, ss and ff at VMID in the 500 MHz band (S, ring bench). The window comparator draws 1.97, 1.70 and 2.50 µW at tt, ss and ff (notes (vwin), vwin bench, transistors).

### Tuning range and centring

From the ring bench (S, transistors), with each tap loaded by the combiner's measured input and CTR at mid-scale unless named.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cover of 2.7 / 3.6 / 4.5 GHz by one band, margin | 6.91 / 6.21 / 6.18 % | 6.76 / 6.42 / 5.40 % | 7.41 / 6.76 / 7.24 % | at least 0 |
| Overlap of adjacent bands, share of the local step | 171.5 % | 138.9 % | 188.9 % | at least 30 % |
| Reach from VMID beyond half a band step and two counts, 2.7 / 3.6 / 4.5 GHz | 4.28 / 4.35 / 4.13 % | 2.89 / 2.86 / 2.64 % | 4.72 / 4.92 / 4.90 % | at least 0 |
| Kvco/f over CTR 0, 128 and 255, VCTRL 0.28 and 0.42 V, three targets | 0.494 to 0.579 /V | 0.407 to 0.527 /V | 0.497 to 0.583 /V | at least 0.35 /V |
| Largest over smallest of those | 1.17 | 1.30 | 1.17 | at most 1.4 |
| Span of the 32 bands | 204 to 754 MHz | 156 to 590 MHz | 275 to 956 MHz | 300 to 500 MHz inside |
| Bands nearest 300 / 400 / 500 MHz | 20 / 12 / 6 | 12 / 6 / 2 | 31 / 20 / 13 | |
| CTR range at VMID, CTR 0 / CTR 255 | −19.5 / +18.3 % | −17.2 / +14.3 % | −20.4 / +19.7 % | −25 / +25 % (pending) |
| Largest / smallest CTR step | 0.196 / 0.107 % | 0.180 / 0.093 % | 0.205 / 0.129 % | at most 0.25 %, above 0 |
| Drift margin, band picked at one temperature and supply extreme and held at the other, 2.7 / 3.6 / 4.5 GHz | 15.0 / 13.8 / 12.7 % | 11.4 / 8.7 / 6.85 % | 15.4 / 14.8 / 15.3 % | at least 0 |

The CTR range misses ±25 %, but the drift rows that it serves are met with at least 6.85 % to spare. From the bias bench (S, transistors, with the loop model at loop gain 0.8):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| CTR change, largest excursion beyond its two end values | 0.100 % | 0.100 % | 0.095 % | at most 0.25 % |
| CTR kick, peak phase error of the worst change (CTR 0 to 1) | 9.2 ps | 8.4 ps | 9.7 ps | at most 50 ps |
| Starving current's error when the band search starts, worst of power-up and a restart | 0.0007 % | 0.0013 % | 0.0024 % | at most 0.5 % |
| VCTRL move from the release to the first FB edge | 0.020 mV | 0.023 mV | 0.052 mV | at most 10 mV |
| Pump current against code × IREF/4, worst code | 1.37 % | 3.47 % | 0.68 % | at most 5 % |

The window comparator's thresholds are 0.4 and 0.6 of VDD (0.280 and 0.420 V at tt), with a random offset of 11.3 and 7.9 mV (1 sigma, 20 seeds) and a narrowest window of 107.5, 100.0 and 114.5 mV at tt, ss and ff (S for tt, notes (vwin) for ss and ff, vwin bench, transistors).

### Supply and disturbances

A supply step moves the ring twice. Within a few nanoseconds the stages' swing and the unfiltered part of the bias follow the supply. The supply part of the DAC's static current then reaches the ring through the DAC's 6.6 µs filter, and the current keeps moving for some 20 µs (design review P2, Q4). The specification gives the supply only as a range, so these are figures without a limit.

| Figure | tt | ss | ff | Run, source |
|---|---|---|---|---|
| Ring pushing 5 ns after a 20 mV sag, at 2.7 / 3.6 / 4.5 GHz, % of f per 10 mV | −0.063 / −0.112 / −0.138 | +0.260 / +0.215 / +0.195 | −0.210 / −0.247 / −0.285 | S, ring bench, transistors |
| Starving current per 10 mV, 5 ns after the step / settled | +1.08 / +2.23 % | +1.44 / +2.65 % | +0.94 / +2.05 % | S, bias bench, transistors |
| Phase error of a 10 mV step, slow part alone | 54.5 ps | 56.5 ps | 52.7 ps | S, bias bench with the loop model |
| Largest step inside the supply range, slow part's phase error | 35 mV up 193 ps, 35 mV down 185 ps | 70 mV up 415 ps | 70 mV down 359 ps | S, bias bench with the loop model |
| Largest step whose slow part sets no PERR, against 44.5 ps (window less reset pulse) / 98.9 ps (bare window) | 8.2 / 18.0 mV | 7.9 / 17.1 mV | 8.4 / 19.0 mV | S, bias bench with the loop model |
| Phase error per 10 mV, the ring's fast pushing and the slow part together | about 68 ps | about 190 ps | about 161 ps | notes (bias), design/bias_supply.py, arithmetic on the two benches' figures |

The integrator must therefore keep supply steps at the macro to a few millivolts, or accept PERR and LOL on larger steps. The largest step inside the range, 70 mV at ss or ff, gives 359 to 415 ps from the slow part alone, about twice the PERR window. A ring whose fast and settled responses are small and equal, so that a 70 mV step sets no PERR, is the first change planned after this release.

The frequency bound is how far CLKOUT can move before LOL, with VCTRL driven to either rail by a disturbance such as a missing or extra REF edge (design review P4, Q5). Centring can leave VCTRL at either window edge, so the bound is the target times f(VDD)/f(0.28 V) on the fast side and times f(VSS)/f(0.42 V) on the slow side, in each picked band at CTR 0, 128 and 255.

| CLKOUT target | tt | ss | ff | Run, source |
|---|---|---|---|---|
| 2.7 GHz, fast / slow | 3.137 to 3.158 / 2.269 to 2.296 GHz | 3.065 to 3.110 / 2.313 to 2.331 GHz | 3.155 to 3.187 / 2.256 to 2.290 GHz | notes (ring, "Frequency bound"), ring bench, transistors |
| 3.6 GHz, fast / slow | 4.184 to 4.212 / 3.023 to 3.061 GHz | 4.082 to 4.142 / 3.085 to 3.110 GHz | 4.209 to 4.255 / 3.004 to 3.051 GHz | notes (ring, "Frequency bound"), ring bench, transistors |
| 4.5 GHz, fast / slow | 5.22 to 5.26 / 3.78 to 3.83 GHz | 5.08 to 5.16 / 3.87 to 3.91 GHz | 5.26 to 5.32 / 3.75 to 3.81 GHz | S, ring bench, transistors |

So CLKOUT can run up to 18 % above or 17 % below its target before LOL is set. The cores' timing must hold at the fast bound, or software must stop the cores on LOL.

### Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges that the corners do not hold: slow models and passives at −40 C (ss cold), fast models and passives at 125 C and 0.665 V (ff hot, low supply), and the passives' spread against the transistors' corner. Every block holds its rows there except the PERR window and the CTR range, which miss as they do at the corners. Over the corners and both crossings together Kvco/f spans 0.407 to 0.614 /V (1.51 to 1, against 1.4 planned), and the loop gain reaches 0.84 to 1.39 at ss cold against the planned 0.8 to 1.25, while bandwidth, peaking and lock time still hold. Jitter at the crossings, the doubled wire loads there and other crossings were not run (doc/crossings.md).

| Block, figure | ss cold | ff hot, low supply | Passives against transistors | Run, source |
|---|---|---|---|---|
| Window comparator, narrowest window over 20 seeds | 101.0 mV | 99.3 mV | not affected | notes (vwin), vwin bench, transistors |
| Ring, Kvco/f over CTR 0, 128, 255 in the corner's picked bands, and largest over smallest | 0.456 to 0.589 /V, 1.29 | 0.457 to 0.534 /V, 1.17 | not affected |
| Ring bench: cover margin, overlap, reach margin, CTR step, drift margin | 6.93 to 8.04 %, 150.9 %, at least 2.88 %, 0.191 %, at least 6.8 % | at least 5.69 %, 173.7 %, at least 3.85 %, 0.191 %, at least 14.8 % | | doc/crossings.md, on 89c6536, transistors, ring bench |
| Ring bench: CTR range at CTR 0 / 255 | −18.3 / +16.7 % (missed, as at the corners) | −19.0 / +16.9 % (missed) | | doc/crossings.md, on 89c6536, transistors, ring bench | notes (ring), design/ring_kvco.py, transistors |
| PERR window | above 343 ps | 99 ps | not affected | notes (pfd), window bench, transistors (pending) |
| Bias: icp_weight, release step, ctr_glitch, ctr_kick, settling error | 3.56 %, 0.022 mV, 0.162 %, 9.3 ps, 0.0011 % | 3.89 %, 0.026 mV, 0.061 %, 9.0 ps, 0.0026 % | | doc/crossings.md, on 89c6536, transistors, bias bench | |
| Pump, detector and loop model: bandwidth, peaking, lock time, loop gain | 3.30 to 5.82 MHz, 0.89 dB, 4.30 µs, 0.84 to 1.39 | 3.26 to 4.78 MHz, 1.28 dB, 3.24 µs, 0.85 to 1.19 | | doc/crossings.md, on 89c6536, transistors and loop model, model bench | |
| Divider at 720 MHz, N = 3, 4, 5 | exact count, first FB edge on the second CK edge | the same | | doc/crossings.md, on 89c6536, transistors, design/divider_tb.sp | |
| Combiner, edge spacing worst of five seeds | 4.83 ps (band 1) | 4.55 ps (band 12) | | doc/crossings.md, on 89c6536, transistors, spacing bench | |
| Output buffer and duty detector, duty error after trim, worst of three seeds | 0.77 % | 0.54 % | | doc/crossings.md, on 89c6536, transistors, duty bench | |
| Loop bandwidth, peaking and lock time with R ±15 % and C1 ±10 % at the lowest (0.799) and highest (1.392) measured loop gain | | | 3.06 to 5.86 MHz, 1.34 dB, 4.51 µs | doc/crossings.md, on 89c6536, transistors, design/passives_crossing.py, loop model | |

### Logic

| Figure | Result | Limit | Run, source |
|---|---|---|---|
| Logic bench: failed checks, cases, listed misses | 0, 52, 0 | 0 failures, at least 6 cases | logic bench on 64a9b1a (`benches/rtl/rtl.py`), real-number models |
| Driver test (C driver against the logic and real-number models under Verilator): cases, misses | 24, 0 | | `make sw-test` on 64a9b1a |
| Outputs unknown after reset | 0 | 0 | Icarus reset test in the logic bench on 64a9b1a |
| Cell area as reported by the flow | 244.38 µm² | | flow bench on 64a9b1a (`benches/flow/flow.py`), routed layout with extracted parasitics |
| Standard cells after the flow | 2160, with tap and tie cells and no fill | | flow bench on 64a9b1a (`benches/flow/flow.py`), routed layout with extracted parasitics |
| Routing and design-rule violations | 0 (router DRC, antenna, placement, slew and capacitance) | 0 | flow bench on 64a9b1a (`benches/flow/flow.py`), routed layout with extracted parasitics |
| Worst setup and hold slack, slow Liberty with 5 % derate | 809.74 ps setup, 49.84 ps hold | at least 0 | flow bench on 64a9b1a (`benches/flow/flow.py`), routed layout with extracted parasitics |
| Worst setup and hold slack, fast Liberty with 5 % derate | 344.21 ps setup, 20.04 ps hold | at least 0 | flow bench on 64a9b1a (`benches/flow/flow.py`), routed layout with extracted parasitics |

REF clocks everything but the band counter, the divider release and the REF-loss detector, which run on the ring clock (up to 754 MHz at tt, 590 MHz at ss and 956 MHz at ff in the fastest band, S, ring bench). The count is read two REF cycles after its window closes, and that read is a false path for timing.

## Open items

These items stand on the pending list of sign-off, and no release is cut while one does. The CTR range alone has the three recorded attempts that would let it stand at a release as out of reach. Each is given with its best figure.

| Item | State and best figure |
|---|---|
| CTR range, −25 and +25 % | −19.5 / +18.3 % at tt, −17.2 / +14.3 % at ss, −20.4 / +19.7 % at ff (S). With every step at most 0.25 % a linear DAC reaches about ±24 % of its current, so ±25 % needs steps that grow with the code. Four attempts are recorded in the ring notes. The drift rows it serves are met. |
| PERR window at the crossings | 183 to 192 ps at the corners, but 99 ps at ff hot and above 343 ps at ss cold, against 150 to 250 ps planned |
| Stage edge mismatch | 0.93 ps per falling stage edge at ss (1 sigma, scaled to 500 MHz) against 0.8 ps planned, while the spacing row it serves is met at 3.94 ps |
| Output buffer trim | the range and steps meet the plan, but at ff some codes find their operating point only with a 1 nS leak on every node (a simulator setting) |
| Pump mismatch | 5.8, 4.6 and 7.2 % (1 sigma) at tt, ss and ff, giving the static offsets and spurs above |
| Trim codes taken by the ring's own edges | not measured (see Duty cycle and offsets) |
| CI cost | the clean-clone run of 7506dd3 took 45.1 minutes and 290.9 CPU-minutes with every bench inside its share, the run of f8952f9 put the duty bench at 52.4 CPU-minutes against its share of 50 with the same decks, and the same machine once gave 2.5 times the CPU for the same decks |
| Kvco/f and loop gain over the corners and crossings together | Kvco/f 0.407 to 0.614 /V (1.51 to 1, against 1.4 planned), loop gain 0.84 to 1.39 at ss cold (0.8 to 1.25 planned), while bandwidth, peaking and lock time hold (crossings table) |

## Plots

| Plot | What it shows | Generator | Run |
|---|---|---|---|
| doc/plots/tuning_tt.png, tuning_ss.png, tuning_ff.png | every band at VCTRL 0.20 and 0.50 V, the picked bands through their Kvco levels and VSS and VDD | doc/plots/tuning.py | S, ring bench at each corner, transistors |
| doc/plots/lock_tt.png | phase error at each REF edge and VCTRL over the settling run, 4.5 GHz | doc/plots/make_plots.py | S, loop bench at tt, transistor detector, pump, filter and bias with the fitted ring |
| doc/plots/lock_model_tt.png | detector pulses through the release at the lowest loop gain, 4.5 GHz | doc/plots/make_model_plots.py | M (identical to the plot of S), loop model |
| doc/plots/phase_noise_tt.png | L(f) at 4.5 GHz by source and in all, with each source's jitter | doc/plots/make_model_plots.py | M, loop model estimate |
| doc/plots/ctr_tracking.png | CTR, VCTRL and LOCK while the ring model's temperature ramps from −40 to 125 C over 400 µs at N = 5 (CTR 128 to 120 in 8 steps, no PERR, no LOL) | doc/plots/ctr_tracking.py, from the ctr_tracking case's log | logic bench on 8a3c5f3, real-number models |

## Trying it

`make demo` runs the loop bench at tt (31 CPU-minutes in D, 36 in S), prints its figures as `name = value` lines, then a short summary, and writes the settling run's lock transient to build/demo/lock_tt.png. ECPLL_JOBS sets how many simulations run at once (3 by default). The summary of D read:

```
Locked at tt: yes. The settling run settled from a 1 ns REF step, and the ten-cycle transistor run counted 5 ring cycles in every REF period and corrected the step the right way (VCTRL -17.4 mV, last FB edge +1003 ps, less the preset's drift).
Band 6, VCTRL 0.319 V at lock, Kvco 270.5 MHz/V and pump code 12, from the loop bench's ring block runs on transistors.
Phase error 32.3 ps at worst over the last 20 REF cycles of the settling run (transistor detector, pump, filter and bias, with the ring and divider fitted to their block runs). The loop model follows both runs within 14.5 % of the step.
Supply power 6.86 mW at 4.5 GHz in the ten-cycle run, every analog block on transistors: ring 6.45, output buffer 0.187, detector, pump, bias and window comparator 0.166, combiner 0.056, divider 0.0012 mW.
Lock transient of the settling run: build/demo/lock_tt.png (31 CPU-minutes for the bench).
```
