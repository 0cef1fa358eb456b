# Logic

The logic is synthesisable SystemVerilog in rtl/, clocked by REF at 100 MHz, with three small parts on the ring clock CKR: the band counter, the divider release and the REF-loss detector. It finds the ring band with the loop preset, releases the loop, raises LOCK, enables the clock, trims the duty cycle on the running clock and then keeps VCTRL centred with CTR while the chip drifts. The top is `ecpll_logic`.

| Module | Function |
|---|---|
| ecpll_logic | top, CLKEN, PRESETB and READY |
| ecpll_regs | register block, write checks, restart and clear strobes |
| ecpll_band_counter | ring-cycle counter on CKR with its synchronised gate |
| ecpll_div_release | RSTB, released on CKR so that the first FB edge comes with the next REF edge |
| ecpll_ref_loss | REF-loss detector on CKR |
| ecpll_sequencer | start-up, band search, neighbour check, release, LOCK, LOL, BAND_FAIL, LOCK_TIMEOUT, automatic restarts |
| ecpll_trim | chopped duty-trim search, TRIM_FAIL |
| ecpll_centring | CTR steps from VHI and VLO |

## Ports

| Port | Dir | Function |
|---|---|---|
| REF | in | 100 MHz reference, clocks everything but the band counter |
| RSTN | in | asynchronous reset, active low |
| REG_ADDR[3:0], REG_WDATA[7:0], REG_WE | in | register writes, synchronous to REF |
| REG_RDATA[7:0] | out | read data of REG_ADDR, combinational |
| LOCK, LOL, READY | out | lock, sticky loss of lock, clock trimmed and locked; each is a REF flop gated by the REF-loss detector |
| CKR | in | ring clock (tap 0) for the band counter, the divider release and the REF-loss detector |
| PERR | in | phase error flag, retimed by the PFD on the REF falling edge |
| DHI | in | duty decision, valid about 70 ps after the REF rising edge |
| VHI, VLO | in | VCTRL above 0.42 V or below 0.28 V, sampled on REF |
| BAND[4:0] | out | ring band, code 0 is the fastest |
| CTR[7:0] | out | centring DAC, 128 at mid-scale |
| NSEL[1:0], ICP[4:0] | out | feedback ratio (0, 1, 2 for N = 3, 4, 5) and the pump code of that ratio; both take a written ratio on the edge at which the restart acts |
| TRIM[5:0], CHOP | out | duty trim (TRIM5 is the sign, 1 lengthens the high time) and detector chop |
| PRESET, PRESETB | out | VCTRL and C1 tied to VMID, and the ring's bias filters bypassed |
| CLKEN | out | clock enable, high from the first LOCK after a restart until the next restart |
| RSTB | out | divider and detector reset, active low; falls with PRESET and rises N - 1 CKR edges after the REF edge that turns PRESET off |

## Register map

| Address | Name | Access | Bits | Reset | Legal writes |
|---|---|---|---|---|---|
| 0x0 | RATIO | read, write | [1:0] ratio: 0, 1, 2 for N = 3, 4, 5; reads the last written value, which NSEL takes at the restart | 2 (N = 5) | 0 to 2; every legal write restarts the whole sequence |
| 0x1 | ICP_N3 | read, write | [4:0] pump code at N = 3, Icp = code x IREF/4 | 12 | 1 to 31 |
| 0x2 | ICP_N4 | read, write | [4:0] pump code at N = 4 | 12 | 1 to 31 |
| 0x3 | ICP_N5 | read, write | [4:0] pump code at N = 5 | 12 | 1 to 31 |
| 0x4 | STATUS | read, write 1 to clear | [0] LOCK, [1] LOL, [2] READY, [3] BAND_FAIL, [4] LOCK_TIMEOUT, [5] TRIM_FAIL, [6] BAD_WRITE | 0 | only bits 1 and 6 may be set |
| 0x5 | BAND | read | [4:0] band in use | 16 | none |
| 0x6 | CTR | read | [7:0] centring code | 128 | none |
| 0x7 | TRIM | read | [5:0] trim code on the pins | 0x20 (code 0) | none |
| 0x8 to 0xF | | | read as 0 | | none |

A write to an address that does not exist, to a read-only register or of a value outside the legal range changes nothing and sets BAD_WRITE, which stays set until a one is written to it. LOL is cleared the same way, and a clearing write loses to any cause of LOL that still holds in that cycle, so LOL stays set. A ratio write clears LOCK, LOL, READY, BAND_FAIL, LOCK_TIMEOUT and TRIM_FAIL, but not BAD_WRITE. An automatic restart (below) clears only LOCK and READY and keeps the other flags, so software still sees why the sequencer started again. The pump codes are the ones in the loop model's register table (model/registers.py), and tests/test_rtl_registers.py checks that both hold the same values.

## Sequence

RSTN reaches only a two-flop reset synchroniser on REF (rtl/ecpll_reset_sync.sv). It clears every flop at once and releases the logic on the second REF edge after RSTN rises, so a register write counts from the third edge. The CKR flops are released from the same synchronised reset while the count gate is shut, so their release lands on no counting edge.

After reset, or after a write of the ratio, the sequencer starts again from the top with CLKEN low, PRESET on, RSTB low, CTR at 128, TRIM at code 0 and the lock timer at zero. A ratio write in the middle of the search or after LOCK is handled the same way. PRESET also bypasses the ring's bias filters, so the step of CTR back to 128 and the empty filters after power-up settle during the bias wait (design review M2 and N1). A ratio write taken on the edge at which LOCK would rise keeps LOCK and CLKEN low, and the restart follows one cycle later.

The restart strobe is a flop, so a write acts on the edge after the one that takes it. NSEL (and with it ICP) takes the written ratio on that same edge, together with PRESET rising, RSTB falling and LOCK, CLKEN and READY falling, so the divider never runs at the new ratio while the loop is still released (design review P5). For example a write of N = 4 taken at edge k leaves NSEL at 2 until edge k + 1, when RSTB is already low.

### Automatic restarts

The sequencer also restarts by itself, with the same effect as a ratio write on the loop (CLKEN low, PRESET on, CTR 128, TRIM at code 0, a new band search) but without touching the flags:

| Cause | Restart |
|---|---|
| BAND_FAIL | two REF cycles after the search ends in BAND_FAIL |
| LOCK_TIMEOUT | on the edge after LOCK_TIMEOUT is set |
| LOCK low for 8 us | 800 REF cycles of LOCK low, counted from every restart and from every fall of LOCK |

The lock timer that sets LOCK_TIMEOUT runs from RSTN or a ratio write to the first LOCK after it, and an automatic restart neither clears nor restarts it. A chip that never locks (a target that no band reaches, for example) therefore restarts every 2 us on BAND_FAIL and still gets LOCK_TIMEOUT and LOL 8 us after reset (design review Q1). Once LOCK has risen after a reset or a write, LOCK_TIMEOUT cannot be set again until the next one.

The 8 us rule covers two things. A loss of lock that the loop does not recover from, such as a reference current that arrives after LOCK and speeds the ring up by 1.63, is restarted 8 us after LOCK fell, while a cycle slip relocks in under 2 us and is left alone. A start that has not reached LOCK 8 us after an automatic restart is also run again, because the lock timer no longer acts then. LOL, BAND_FAIL, LOCK_TIMEOUT and TRIM_FAIL stay as they were through an automatic restart, and the PERR and count conditions are disarmed until the next LOCK, as after any restart, so the new acquisition does not set LOL. IREF must still be valid before RSTN rises, because a search on a bias 38.7 % short ends on a wrong band (design review P3), and the retry only limits the damage to a few microseconds.

| Step | Rule | REF cycles | Time |
|---|---|---|---|
| Bias wait | PRESET on (VCTRL at VMID, bias filters bypassed), CTR 128, BAND 16 | 30 | 0.30 us |
| Band search | five successive-approximation decisions on BAND; windows of 16 REF cycles against 16 N for bits 4 to 2, 32 against 32 N for bits 1 and 0 | 3 x 19 + 2 x 35 | 1.27 us |
| Neighbour check | one 32-cycle count on the band next to the last one counted; the nearer of the two to 32 N is kept | 35 | 0.35 us |
| Release | PRESET off on a REF edge, RSTB high N - 1 ring edges later | 1 | |
| Lock | PERR clear for 32 REF cycles in a row, with 32-cycle count windows running; the last window must be within 2 counts of 32 N, and a window off by more than 2 restarts the 32 | 32 or more | |
| Clock enable | CLKEN rises with the first LOCK | | |
| Trim | 8 REF cycles of wait, then 2 polarities x 6 decisions x (16 samples + 6 of wait) | 268 | 2.68 us |
| Centring | from the first LOCK on | continuous | |

Each count window is one cycle of clear, the gate open for 16 or 32 REF cycles, and two cycles of flush before the count is read. The bench run below gives LOCK 2.50 to 3.63 us after the start at tt (loop gain 0.8 included), so the phase lock and lock flag take about 0.6 to 1.7 us after the release at 1.93 us.

### Band search

Code 0 is the fastest band. A decision keeps its trial bit when the count is above the target (the ring is still too fast). The search therefore ends on a code c at which the ring is above the target while c + 1 is at or below it. The neighbour check counts the one of c and c + 1 that the last decision did not count, so both counts are 32-cycle counts and code 0 is counted when the target is above every band. When the last trial is code 31 and it is still too fast, there is no slower neighbour and the last count is judged alone.

BAND_FAIL is set when the kept count is further from 32 N than the reach of a band, 14/8 of a count per unit of N (5, 7 and 8 counts at N = 3, 4 and 5, about 5.5 % of 32 N). That is the reach from VMID that the ring must have at the fast end (design review, R2). After BAND_FAIL the loop stays preset and the clock stays off, and the sequencer restarts the search two cycles later. If no search succeeds, the lock timer sets LOCK_TIMEOUT and LOL 8 us after reset or the last ratio write.

### Band counter

The counter counts CKR rising edges while its gate is high. The gate comes from a REF flip-flop and is brought into the CKR domain by two flip-flops, so both ends of the window are delayed alike and the count is 16 N or 32 N within one count. The counter is cleared asynchronously by a REF flip-flop (count_clear) while the gate is low, and it is read two REF cycles after the gate falls. By then the synchroniser has passed the closing edge for any ring above 100 MHz (the slowest band is 143 MHz at ss), so the read is a false path for timing. A ring that has stopped counts zero, which ends the search at code 0 with BAND_FAIL.

The clear is released on the same REF edge that opens the gate. The first CKR edge after it cannot count, because the gate is still two flip-flops away, so a recovery violation at that edge changes nothing. For timing, CKR is a clock of its own, asynchronous to REF, and it runs up to the fastest band: 914 MHz at tt, 607 MHz at ss and 1358 MHz at ff (ring bench spans). Besides the counter's two synchroniser flip-flops and its 10-bit saturating counter, the CKR domain holds the divider release (four flip-flops) and the REF-loss detector (six flip-flops and a 7-bit counter), both described below.

### Lock and loss of lock

PERR, VHI, VLO and DHI are all made on REF edges, so they are sampled without synchronisers. LOCK rises once PERR has been clear for 32 REF cycles in a row and the last 32-cycle count window is within 2 counts of 32 N, in whichever order the two come. The clear count holds at 32, so a window read good after the 32 clear cycles still raises LOCK. LOL has four causes:

| Cause | Condition | Armed | LOCK and READY |
|---|---|---|---|
| PERR | PERR in four or more REF cycles in a row | from the first LOCK after a restart | drop |
| count | the last count window more than 2 counts off 32 N | from the first LOCK after a restart | drop |
| REF loss | no REF edge for 64 ring cycles, seen on CKR | from the first LOCK after a restart | drop at once, without a REF edge |
| CTR end | a CTR step due with CTR at that end, until VCTRL is back inside the window | while centring runs | unchanged |

Each cause is a level that lasts as long as the condition, not a pulse. LOL is set while any cause holds, so a clearing write made while the ring is still out of reach is taken back at once. The lock timer adds a fifth cause: LOL and LOCK_TIMEOUT are set when LOCK has not risen 8 us after reset or a ratio write.

READY is a flop whose input includes the next value of LOCK, so it falls on the same REF edge as LOCK, and READY is never high while LOCK is low.

The PERR, count and REF-loss conditions are armed at the first LOCK after a reset or a ratio write and stay armed, with LOCK high or low, until the next restart. Before that first LOCK only the lock timer acts, because an acquisition may run through PERR and count errors. At ss, N = 5 and loop gain 0.8, for example, PERR is set in 145 REF cycles before LOCK (case no_lol_through_restarts below), while at slow and cold a release of small phase error can keep PERR clear to the end (case perr_clear_ss_cold_n5). Once armed, a loss drops LOCK and holds it low until the loop is back, and LOCK then rises again after 32 clear cycles with a good count window, while LOL stays set until it is cleared. If LOCK stays low for 8 us, the sequencer restarts (see Automatic restarts). The loop keeps running through a loss, and CLKEN stays high.

The CTR-end condition only tells software that the drift has outrun the centring range. The loop is still locked, with VCTRL above the window but inside the pump's range, so LOCK and READY are left alone.

### REF-loss detector

Every flop but three small groups runs on REF, so a stopped REF freezes LOCK and READY at their last value. The detector therefore sits in the CKR domain. A REF flop toggles on every REF edge, the toggle reaches CKR through two flops, and a 7-bit counter counts ring cycles since its last change. A normal gap is 3 to 5 ring cycles (1.4 at the slowest band at ss), and 64 cycles without a change (128 to 213 ns at 300 to 500 MHz) sets ref_lost.

ref_lost goes straight to the outputs: LOCK is lock_q AND NOT ref_lost, READY is ready_q AND NOT ref_lost, and LOL is lol_q OR (ref_lost AND locked_once). Before the first LOCK the detector has no visible effect, since LOCK and READY are low anyway. That also keeps a ring still starved at power-up, whose slow samples could alias the 50 MHz REF toggle, from setting LOL. These gates cannot glitch, because their inputs never move against each other. ref_lost rises only after 64 ring cycles without a REF edge, when every REF flop is still. When REF returns, ref_lost reaches the REF side through two flops, lock_q and ready_q fall and lol_q is set on the next edge, and a flop (ref_seen) rises on that same edge. ref_lost falls only after ref_seen has crossed back into CKR and REF edges are coming again, so by then the REF flops already hold the loss. This handshake also means that a stop of any length is seen on the REF side. The loop then relocks by itself through the normal lock rule.

For timing, ref_lost is a CKR flop whose path to the LOCK, READY and LOL pins is a false path with a glitch-free combination, and the toggle, ref_lost and ref_seen crossings are two-flop synchronisers.

### Divider release

While RSTB is low, the divider holds FB low and the detector is held in reset, so UP stays off through the preset (design review M6). The divider's first FB edge comes on the second ring edge after RSTB rises (divider notes). If RSTB rose on the REF edge that releases the loop, that FB edge would come one to two ring periods later, 3.3 to 8 ns ahead of the next REF edge depending on N, and the loop would start with up to 80 % of a period of phase error. RSTB is therefore made on CKR. It falls with the REF release flop, which resets the CKR chain asynchronously, and rises on the (N - 1)th ring edge after it, the first of these in a synchroniser flop. The first FB edge then comes N ring periods after the first ring edge that follows the release, which puts it within one ring period after the next REF edge at every ratio (0.5 to 2.3 ns in the release_timing case below).

RSTB now changes just after a CKR rising edge, so it meets the divider's release window by construction. The path from the logic's CKR flop to the divider's re-timing flop is a hold path on the same ring tap, and layout must keep the skew between the two below the flop's clock-to-output delay.

### Trim

The trim runs only while CLKEN is high, and any fall of CLKEN returns it to code 0 with CHOP low (design review R1). The search is a successive approximation on the offset-binary form of the code (32 is code 0, 0 is -32, 63 is +31), first with CHOP low and then with CHOP high. A decision is the majority of 16 samples of DHI XOR CHOP, which reads "duty above 50 %" in both polarities. Each polarity ends on the largest code whose duty is below 50 % as the comparator sees it, and the comparator's offset moves the two results in opposite directions, so their mean (rounded up) cancels it. A polarity that ends at either end of the scale (offset-binary 0 or 63) is saturated. TRIM then keeps that end code (-31 or +31), TRIM_FAIL is set, READY stays low and the clock keeps running (design review V2).

The waits of 8 REF cycles after CLKEN and 6 after each change of TRIM or CHOP come from the detector's slow pole at ss passives (9.7 ns, output buffer notes). With 16 samples per decision they are not critical in the model. A trial build with waits of 1 cycle still trimmed the ss case to the same code, because the filters cross over well inside the 16 samples.

### Centring

From the first LOCK on, CTR is stepped up when VHI has held for 64 REF cycles and down when VLO has, and steps are at least 128 REF cycles apart. The ring sees CTR through a 5 us low-pass, so a step arrives as a ramp over several step intervals, and a long drift can take a few steps more than needed. With a 0.25 % step that overshoot is small against the window of 0.28 to 0.42 V.

## Testbench

tb/ecpll_tb.sv closes the loops around the real-number models in rnm/ (ring with its bias filter, CTR and drift, divider, PFD with PERR and RSTB, pump and filter, window comparator, output duty and detector), whose figures and sources are listed in rnm/README.md. tb/ecpll_reset_tb.sv holds RSTN low with every input known and counts the output bits that are X or Z, on every REG_RDATA address, with RSTN low and 2 and 40 REF cycles after release. benches/rtl/rtl.py compiles and runs both in Icarus and prints the figures:

```
python3 benches/rtl/rtl.py      # work folder build/runs/rtl, or $SIGNOFF_DIR under sign-off
```

A case that is known to miss for a reason outside the logic is kept and printed with MISS instead of FAIL, and counted as listed_misses apart from failures.

Some disturbances are set by the bench on the models, never by a switch in the logic. The ring model's `current` scales its starving current ahead of the bias filter, which is how a late IREF reaches the ring. The bench drives the logic and the models from `ref_pin`, so one REF edge can be added (`ref_extra`) or left out (`ref_run`). The trim_fail case puts CLKOUT 13 % above the model's untrimmed duty, beyond the 31 steps of the trim, as a broken corrector leg or a combiner far out of balance would. The ctr_tracking case writes ctr_tracking.log into the work folder, and the plot is drawn from it:

```
python3 benches/rtl/rtl.py
build/venv/bin/python doc/plots/ctr_tracking.py      # reads build/runs/rtl/ctr_tracking.log
```

The figures below are from the models (not transistors), printed by `make rtl` (benches/rtl/rtl.py; the logic bench has no transistor corner, and the models' corner is given by each case) on commit 64a9b1a: failures = 0, cases = 52, listed_misses = 0, reset_unknowns = 0, cpu_s = 36.0 for the compiles and both runs. The ring and detector figures of the models are those of the reworked ring and window chain, and the duty figures those of the rebuilt corrector (rnm/README.md), with the pump code 12 for every ratio. Lock times are from the start (reset or ratio write).

Every case starts from power-up, with the ring's bias filter empty. Six rules are watched in every case, and a breach fails the case:

- no TRIM step while CLKEN is low,
- no LOL before the first LOCK unless LOCK_TIMEOUT is set with it,
- no UP or DN while RSTB is low,
- the first FB edge after each release within one ring period after the next REF edge (with 0.7 ns of slack for the ring's frequency error at release),
- NSEL changes only with RSTB, LOCK and CLKEN low, and it equals the ratio at which the divider was last released whenever one of them is high,
- READY is never high with LOCK low, checked 1 ps after every change of either.

| Case | Corner of the models | What is checked | Result |
|---|---|---|---|
| startup_n3, _n4, _n5 | tt | band within half a step plus two counts of the target, LOCK within 5 us, CLKEN at LOCK, trim within 6 us, duty within a step of the best code, lock held 3 us | LOCK 2.81, 3.38, 3.35 us; worst phase error after LOCK 48.6 ps, no PERR; duty 49.92 % at code 0 |
| startup_ss_n3 to _n5 | ss | as above, with the ss untrimmed duty (50.81 %) | LOCK 2.52, 3.42, 3.54 us; trimmed |
| startup_ff_n3 to _n5 | ff | as above, or BAND_FAIL where no band is within the reach | LOCK 2.71, 2.52, 2.67 us |
| below_lowest_band | tt, ring x 1.6 | BAND_FAIL, search ended on band 31, loop preset, no CLKEN; a ratio write clears the timers (no LOCK_TIMEOUT 8 us after reset), LOCK_TIMEOUT and LOL 8 us after the write | pass |
| above_highest_band | tt, ring x 0.5 | BAND_FAIL, search ended on band 0, LOCK_TIMEOUT and LOL at 8 us | pass |
| band_edge_n3, _n5 | tt, gain 0.8 | target at the geometric mean of the two bands of the largest step near it, LOCK within 5 us | LOCK 3.23 and 3.42 us, VCTRL 0.371 and 0.390 V at LOCK |
| band_edge_ss_n5 | ss, gain 0.8 | as above | LOCK 4.16 us, VCTRL 0.411 V at LOCK |
| trim_fail | tt, untrimmed duty 62.92 % | TRIM_FAIL, TRIM at -31, READY low, CLKEN and LOCK high 2 us later | pass |
| loss_of_lock | tt, N = 4 | a 3 % frequency kick for 0.5 us sets LOL once and drops LOCK; LOCK returns, LOL stays until the status write clears it | pass |
| lol_from_count_window | tt, PERR held low | the ring made 12 % slower for 2 us, beyond the reach of VCTRL: the count windows alone set LOL and drop LOCK; LOCK returns once the ring is restored | pass |
| ratio_after_lock | tt, N = 4 then 5 | CLKEN low, PRESET on, RSTB low, CTR 128, TRIM and BAND at mid-scale, flags and timer cleared; new band, LOCK within 5 us of the write | LOCK 3.40 us after the write |
| ratio_during_search | tt, N = 5 then 3 | search restarted at 1 us, band for 300 MHz, LOCK within 5 us of the write | LOCK 2.83 us after the write |
| illegal_writes | tt | addresses 8 to 15, ratio 3, pump codes 0 and 32, read-only registers, a status write of bit 0: each sets BAD_WRITE and changes no register and no state; a legal pump-code write of another ratio | pass |
| detector_ss_stopped_clock | tt loop, ss detector, untrimmed duty 45.38 % | trim from a stopped clock at the ss RC | TRIM +13, 50.03 % |
| no_trim_while_gated | tt | ratio write in the middle of the trim: TRIM back at code 0 and CHOP low as CLKEN falls, no trim step while CLKEN is low | pass (the same rule is watched in every case) |
| ctr_step_gain_0p8 | tt, gain 0.8, PERR window 150 ps, CTR step 0.25 % | the ring slowed by 8 % over 80 us after LOCK takes VCTRL above the window; at least one CTR step, no PERR and no LOL after LOCK | 11 steps, no PERR, worst phase error 38.2 ps |
| drift_ramp | tt ring from -40 C and 0.735 V | ramp to 125 C and 0.665 V over 400 us and back: LOCK stays up, LOL stays clear, VCTRL back in the window | VCTRL 0.361 to 0.420 V with no CTR step, then back to 0.361 V; pass |
| ctr_at_end | tt | ring slowed by up to 30 % over 1 ms after LOCK: LOL when CTR is at 255 with VHI held, before VCTRL reaches 0.50 V | LOL at CTR 255, VCTRL 0.420 V, ring scale 0.790 |
| ctr_past_end | tt, from where ctr_at_end ends | the drift goes on by 2 % over 40 us with CTR at 255: LOL set exactly once, LOCK and READY never fall, a clearing write loses to the held CTR-end condition (M3 a, b) | VCTRL 0.468 V, ring scale 0.770, no LOCK or READY drop |
| no_lol_through_restarts | ss, gain 0.8 | start-up at N = 5, then ratio writes to N = 3 and 4 after each LOCK: LOL never rises, and each start-up runs through PERR before LOCK (N3) | LOCK 3.75, 2.62, 3.62 us; 145, 33 and 133 PERR cycles before LOCK |
| perr_clear_ss_cold_n5, _1 to _8 | ss, ring at -40 C, PERR window 343 ps (the detector at slow and cold), band meeting 500 MHz at VMID, N = 5 | nine releases with the ring rate stepped by 0.01 %: LOCK within 5 us, no LOL, no LOCK_TIMEOUT, no automatic restart; at least one release keeps PERR clear until LOCK | LOCK 2.29 to 2.40 us; 2 of 9 releases with no PERR before LOCK (both 2.29 us), the others 8 to 11 PERR cycles |
| lol_clear_out_of_reach | tt | ring 12 % slow after LOCK; a clearing write leaves LOL set and it is still set 1 us later; ring restored, LOCK returns, a clear then holds (M3 a) | LOCK again 2.49 us after the ring was restored |
| ratio_write_at_lock_edge | tt, N = 5 then 4 | a ratio write driven on the REF edge at which LOCK is due: LOCK and CLKEN stay low on that edge and the next, the restart follows, LOCK at the new ratio (M3 c) | LOCK 3.26 us after the write |
| ref_stop | tt | REF stopped low for 2 us after READY: LOCK and READY low and LOL set 1 us into the stop, each of them changed exactly once during it; REF back: LOCK rises once with no glitch before it, READY follows, LOL stays set (M3 d) | VCTRL 0 V and ring 472 MHz at the end of the stop; LOCK again 2.34 us after REF returned |
| ratio_after_centring | tt, ring made 8.5 % faster over 100 us after LOCK, N = 5 then 4 | centring takes CTR to 80; the write sets CTR to 128 while the ring's filter still holds code 83; PRESET on, RSTB low and CTR 128 at every edge up to the release; bias within 0.5 % when the search starts; band within reach, LOCK within 5 us (N1, M2) | bias at 1.0000 of its final value 0.32 us after the write; band 13 for 400 MHz; LOCK 3.23 us after the write |
| powerup_empty_filters | ss, N = 5 | from the empty filter at power-up: the same checks from reset (M2) | bias at 0.9999 at 0.32 us; band 1; LOCK 3.56 us |
| release_timing | tt, N = 5, 4, 3 | first FB edge after each release against the next REF edge, detector held while RSTB is low (M6) | -0.03, 2.31 and 0.14 ns after the REF edge, ring periods 1.96, 2.50 and 3.36 ns |
| iref_before_lock_n3, _n4, _n5 | tt, ring current 38.7 % low until 1 us after the start (during the first search) | LOCK without a register write within 20 us of the current, band within reach, CLKEN, READY, lock held 2 us; BAND_FAIL or LOCK_TIMEOUT left set; LOL only with LOCK_TIMEOUT (P3) | first search ends in BAND_FAIL at every ratio, one automatic restart; LOCK 3.40, 4.27, 4.29 us after the current (4.45, 5.32, 5.32 us after reset); LOL and LOCK_TIMEOUT clear |
| iref_after_lock_n3, _n4 | tt, ring current 38.7 % low until 2 us after the first LOCK | LOCK on the short current; when the current arrives LOCK falls and LOL is set; LOCK again without a write within 20 us, no LOCK_TIMEOUT, band within reach, READY (Q1) | first LOCK on band 6 and 1; LOCK fell 0.12 us after the current; LOCK again 10.92 and 11.37 us after it, after one automatic restart |
| iref_after_lock_n5 | ff, as above | as above; at tt no band reaches 500 MHz on the short current, at ff band 0 does | first LOCK on band 1; LOCK again 10.80 us after the current |
| never_locks | tt, ring x 0.5, no write | LOCK, CLKEN and the release never come; no LOCK_TIMEOUT at 7.9 us; BAND_FAIL, LOCK_TIMEOUT and LOL set after 20 us and never cleared by the restarts; at least 8 restarts (Q1) | 11 automatic restarts in 20 us, the last search ended on band 0 |
| ref_missing_edge | tt, N = 5 | one REF rising edge left out 2 us after READY: LOL set once by the PERR rule, LOCK and READY each drop once, relock and READY without a write or restart (P4) | 142 PERR cycles; LOCK fell 0.08 us after the slip and was back after 1.77 us; ring +0.94 % to -5.54 % of 500 MHz |
| ref_extra_edge | tt, N = 5 | one REF rising edge added in the low half of a cycle, same checks (P4) | 12 PERR cycles; LOCK fell 0.06 us after the slip and was back after 0.84 us; ring +3.60 % to -0.74 % of 500 MHz |
| ctr_tracking | tt, N = 5, target between bands 5 and 6 at 25 C | ring temperature from -40 to 125 C over 400 us at 0.70 V after LOCK, logged every 1 us to ctr_tracking.log: LOCK held, no LOL, VCTRL inside the window at the end | CTR 128 to 120 in 8 steps down, VCTRL 0.319 to 0.283 V, no PERR (doc/plots/ctr_tracking.png) |

### Cycle slips

One REF edge left out or added while locked makes the detector slip a cycle, which is its nature, and LOL is right by the rule (design review P4). The two slip cases give the ring's largest frequency excursion from the slip to 2 us after READY returns, which the datasheet states beside the ring bench's bound with VCTRL at either rail. These are real-number model figures at tt and N = 5, from `python3 benches/rtl/rtl.py` on commit 64a9b1a (cases ref_missing_edge and ref_extra_edge), which prints the excursions as slip_missing_high_pct, slip_missing_low_pct, slip_extra_high_pct and slip_extra_low_pct and fails if any of them is missing:

| REF disturbance | PERR cycles | LOCK back after | Ring (and CLKOUT) excursion, % of 500 MHz |
|---|---|---|---|
| one rising edge left out | 142 | 1.77 us | +0.94 to -5.54 |
| one rising edge added | 12 | 0.84 us | +3.60 to -0.74 |

A missing edge pulls the loop slow, as VCTRL falls towards the pump's rail (the model holds the ring at its 0.20 V value below that). An added edge drives it fast, the direction that matters for the cores' timing, but the detector catches up within a few cycles. The model's excursion depends on the loop filter and the ring's Kvco/f at the lock point (0.301 V here), not on the logic.

The design review's late current lasts 5 us (P3). At N = 3 and 4 the search on the short current already locks at 2.56 and 3.02 us, so 5 us falls after the first LOCK there, and the bench covers both sides with the current arriving 1 us after the start and 2 us after the first LOCK.

The ss band-edge case is the design review's worst release (R5) with the slow corner's ring table. With the first ring (Kvco/f 0.265 /V at ss, band step 8.3 %) VCTRL settled at 0.49 V and LOCK came at 5.46 us, so the case was listed as a miss (attempt 1). With the reworked ring (Kvco/f 0.461 /V at ss) the same case locked in 4.29 us with VCTRL at 0.262 V, and it is no longer listed. With the release timed on CKR and the ring's bias filter from empty, the search keeps the other band of the two around the target, and the case locks in 4.16 us with VCTRL at 0.411 V (commit 64a9b1a).

The CTR-step case first placed the lock point just above the window by choosing the target inside a band. With the reworked ring the neighbour check always keeps a band whose lock point is well inside the window, so no CTR step came and the case failed. The case now reaches the window the way a chip does, by a slow supply sag after LOCK. A faster sag of the same 16 mV over 20 us set PERR in about 1950 cycles at gain 0.8 with the 150 ps window (worst phase error 108 ps), which comes from the ring's supply sensitivity in the model (3.54 per volt, the first ring's fit), not from the CTR step.

With the models refitted to the ring with the CTR DAC (drift 1.94e-4 per C and 0.897 per V, the DAC's mean step and 6.6 us filter, the comparator's thresholds at the corner), two cases no longer reached what they test. The 16 mV sag moved the ring by 1.4 %, and VCTRL stayed at 0.329 V, inside the window, so ctr_step_gain_0p8 took no CTR step; it now slows the ring by 8 % over the same 80 us, which is not a supply or temperature case but any slow drift. In ctr_at_end the 30 % slow-down over 250 us outran the centring with the smaller mean step (0.15 % against the planned 0.2 %), VCTRL reached 0.505 V with CTR at 218, and both checks failed; the same slow-down now takes 1 ms. The drift ramp over the whole temperature and supply range now needs no CTR step at tt, because the reworked ring drifts only about 3 % over it.

## Lint and synthesis

`verilator --lint-only -Wall --top-module ecpll_logic rtl/*.sv` gives no warning. `yosys -p "read_slang rtl/*.sv --top ecpll_logic; synth -top ecpll_logic; stat"` builds with no error or latch, and the only warning is ABC's note that one network is combinational: 1410 generic cells, of which 212 are flip-flops with asynchronous reset or set (run on commit 64a9b1a). The stock flow's figures are in the flow notes.

## Failures met

**RSTN released straight into every flop.** Until commit 6fab0c8 RSTN went to every asynchronous clear, so its release raced the REF edge at every flop and the flow could time it only as a 600 ps bound without a removal check (flow notes). A reset synchroniser now releases the logic, and the logic bench and the driver test wait its two REF edges before their first write. The bench gave failures = 0 over 43 cases with it (`build/venv/bin/python benches/rtl/rtl.py`, 35.3 CPU-s) and the driver test 24 cases with no miss (`make sw-test`).

**Register writes checked one cycle early.** The first bench read the state straight after the write cycle and found no restart and LOL not cleared. The restart and LOL-clear strobes are registered, so a write acts on the REF edge after the one that takes it. The bench's write task now returns after that edge.

**Glitch on the counter's clear.** count_clear was first decoded from the two-bit window state, and it drives the counter's asynchronous reset. A decode can glitch when the state goes from flush (11) to idle (00) just after the count is read. count_clear is now a flip-flop of its own.

**Counter held in clear.** When count_clear became a flop, one assignment in the tracking state lost its begin and end, so count_clear was set every cycle and every window counted zero after release (29 failed checks, LOCK never rose). Verilator's MISINDENT warning pointed at the line, and the block was fixed.

**LOCK back inside a bad window.** The case with PERR held low and the ring pushed beyond the reach showed LOL set but LOCK high again 32 cycles later, because a window is 35 cycles long and LOCK only watched PERR. LOCK now also needs the last count window within two counts.

**LOCK never rose when PERR stayed clear from the release.** The lock rule asked for the clear count to be exactly 31 while it holds at 32. A count window in tracking takes 35 REF cycles, so from the release the count reached 31 three cycles before the first window was read, with the window flag still at its reset value, and then sat at 32 until a PERR started it again. Every case then had a PERR late in the acquisition, and none kept PERR clear from the release, which the 183 to 192 ps window at tt, ss and ff rarely allows. At slow and cold the detector keeps PERR clear up to 343 ps. perr_clear_ss_cold_n5 at commit 57e8bbb gave 4 failures: at ring rate +0.00 % no LOCK in 12 us, with LOL and LOCK_TIMEOUT at 8 us, and at +0.01 % LOCK at 10.36 us after the automatic restart. The rule now takes a clear count of 31 or more (commit 64a9b1a), and both releases lock at 2.29 us with no other line of the bench log changed.

**CTR step case counted from the wrong time.** The V1 case first restarted its counters after the trim and missed the step, which comes about 64 REF cycles after LOCK. It now counts from LOCK.

**Count tie at N = 4.** At tt the search keeps band 13 (389.6 MHz at VMID) for 400 MHz though band 12 (407.0 MHz) is nearer, because both counts are 3 off 128 and a tie keeps the band that was counted first. The error is still within half a step plus two counts, and the loop locks at 0.427 V, so this is the expected quantisation and no change was made.

**LOL cleared for good while the ring was out of reach (design review M3 a).** PERR runs and bad count windows set LOL only while LOCK was high, and both were single-cycle events, so a clearing write made after LOCK had fallen was never undone. Each loss condition is now a level that holds while its cause lasts, and the PERR and count conditions are armed from the first LOCK to the next restart whatever LOCK does. A trial build with the old rule fails lol_clear_out_of_reach on both of its LOL checks.

**LOCK and READY toggling with CTR at its end (M3 b).** The CTR-end flag fired again every 128 REF cycles and counted as a loss of lock, so LOCK fell and rose every 1.28 us. The flag now only sets LOL, and it is held from the first due step at the end until VCTRL is back inside the window. ctr_past_end checks that LOCK and READY never fall.

**LOCK through a ratio write (M3 c).** The restart strobe is registered, so a ratio write taken on the edge at which LOCK rose let LOCK and CLKEN through for one REF cycle at the new NSEL and the old band. The register block now passes the write itself to the sequencer, which blocks the LOCK rise on that edge. A trial build without the block fails ratio_write_at_lock_edge.

**LOCK and READY held through a stopped REF (M3 d).** Every flop ran on REF, so with REF stopped nothing could change. The REF-loss detector on CKR gates the outputs directly, as described above. The first draft of its handshake let ref_lost fall as soon as the REF side had synchronised it, one REF edge before lock_q and ready_q fell, which would have let LOCK and READY back up for a few nanoseconds. ref_lost now falls only after ref_seen, which rises on the edge at which the REF side acts, and ready_q is cleared on that edge too. A trial build with the outputs ungated fails ref_stop on every check made after REF stops.

**First FB edge far ahead of REF (M6).** With RSTB released on the REF edge, the first FB edge came one to two ring periods later, 3.3 to 8 ns ahead of the next REF edge depending on N, and the detector, never reset, held UP through the preset. The detector model now follows RSTB, and RSTB is released on CKR (see Divider release). A trial build with RSTB taken straight from the REF flop put the first FB edge 7.4 to 7.8 ns before the next REF edge at N = 5 and failed the release check in every case.

**Models started with a settled bias (M2).** The ring model's CTR filter started settled at code 128 and moved with its 6.6 us time constant during the search, so the bench could not see a search on an unsettled bias. It now starts empty and is bypassed while PRESET is on. A trial run with the bypass removed from the model leaves the bias at 0.038 of its final value when the search starts, and powerup_empty_filters fails with no LOCK.

**No retry after a late reference current (design review P3, Q1).** With IREF 38.7 % short after reset, the first search either ended in BAND_FAIL or locked on a wrong band that was lost when the current arrived, and nothing but a ratio write started the sequence again. The sequencer now restarts by itself after BAND_FAIL, LOCK_TIMEOUT or 8 us of LOCK low, and the lock timer is kept through these restarts so that a chip that never locks still sets LOCK_TIMEOUT. A trial build with the automatic restart tied off fails all six iref cases (no LOCK within 20 us) and never_locks, and one whose restarts also clear the flags and the timer fails never_locks, below_lowest_band and above_highest_band (9 checks).

**Divider at the new ratio before the restart (design review P5).** NSEL took a written ratio on the write edge, and the restart strobe is a flop, so for one REF cycle the divider ran at the new ratio with RSTB, LOCK and CLKEN high, and READY fell one cycle after LOCK. The register block now keeps the written ratio apart and hands it to NSEL on the restart edge, and READY is made from LOCK's next value. A trial build with the former register block and READY flop fails 19 checks of the two new rules, in every case with a ratio write after a release and in both slip cases.

**Slip check read after the relock.** The first extra-edge case looked at LOCK 1 us after the slip and found it high, because the loop had already relocked in under 1 us. The slip cases now wait for LOCK to fall and check LOL, LOCK and READY at that moment.

**Count-window case at the edge of reach.** lol_from_count_window made the ring 10 % slow, but at the tt lock point (VCTRL 0.301 V) the ring at the 0.50 V rail is only about 0.3 % slow then, so the windows came back within 2 counts. With the level rules LOCK rose again during the kick, and the case failed its single-drop check. The ring is now made 12 % slow, which is beyond the reach as the case intends.
