# Bring-up driver and its test

The bring-up driver in sw/ is C11 for the SoC's firmware. It talks to the register block through a read, a write and a wait in REF cycles that the platform supplies (sw/README.md). We test it against the logic itself rather than against a model of the registers, so that the driver meets the real sequencer, its strobes and its flags. The harness in sw/test builds rtl/ with the real-number models of rnm/ under Verilator, wired as the logic bench wires them, and runs the driver on the host against that build. Each bus access and each wait advances the simulation by whole REF cycles.

## Harness

ecpll_sw_top.sv instantiates ecpll_logic and the ring, divider, PFD, pump and filter, window comparator and duty models, with the IP's pins as its ports. The harness in ecpll_sw_test.cpp drives REF (5 ns half periods), RSTN and the register pins, and watches LOCK, LOL and READY at every REF cycle, apart from what the driver reads. A few exported functions set what a bench sets in the models: the corner (every model loaded from power-up), the ring's scale and kick, and the ring's bias current ahead of its filter. A REF pulse can be left out, or one of 2 ns added in the low half of a period. A register access takes one REF cycle, with the address set between the falling and the rising edge.

| Command | Builds and runs |
|---|---|
| `make sw-test` | the driver with `gcc -std=c11 -Wall -Wextra -Werror -pedantic -O2`, then `verilator --cc --exe --build --timing` with one build job, all in build/sw-test, then the test; it exits non-zero on any miss |
| `make test` | the unit tests, then `make sw-test` and sign-off; a miss of the driver test fails the target after sign-off has run |

Each case prints its result as `NAME: pass` or `NAME: miss, N checks`, with a `MISS` line for each failed check. The last lines are `simulated_us`, `cases`, `misses` and `N passed, N failed`.

## Cases

Every case starts from reset with the models at power-up, at tt unless its name gives ss or ff. The late-current cases hold the ring's starving current at 0.613 of its value ahead of the bias filter from reset, the figure of design review P3, and restore it at 1 µs (during the first band search), 5 µs (P3) or 10 µs (Q1). The driver makes no register write after the ratio write at the start, and none at all at N = 5.

| Case | What the driver does and what is checked |
|---|---|
| startup_n3 to _n5, startup_ss_n3 to _n5, startup_ff_n3 to _n5 | `ecpll_start` returns OK with LOCK and READY and no other flag; the LOCK pin rises within 5 µs; RATIO reads back; CTR within 2 of 128; TRIM off its ends and equal to the code that the duty model applies from the pins; lock held 3 µs |
| ratio_change_n4_to_n5 | `ecpll_change_ratio` from a locked N = 4; the driver sees LOCK low, the pin falls exactly once and is back within 5 µs; BAND within 1 of the N = 5 start-up |
| ref_pulse_missing, ref_pulse_added | one REF pulse left out or added while locked (design review P4); the driver reads LOL within 4 µs, waits for LOCK and READY, finds LOL still set, clears it, and lock holds 2 µs |
| lol_ring_out_of_reach | ring 12 % slow after LOCK; LOL set and LOCK low, a clear returns LOL_HELD (M3 a); ring restored, LOCK and READY return, a clear then returns OK |
| late_current_n3 to _n5, 1, 5 and 10 µs | LOCK and READY within 30 µs of waiting with no register write; a loop that locked on the short current keeps LOL, and a short current of 5 µs or more that did not lock leaves LOCK_TIMEOUT or BAND_FAIL set; BAND within 1 of the start-up at that ratio; lock held 2 µs |
| never_locks_n3 | ring scale 1.6, so no band reaches 300 MHz (Q1); `ecpll_start` returns NO_LOCK, the LOCK pin never rises, BAND_FAIL was read, and LOCK_TIMEOUT and LOL are set at the end |
| illegal_writes | nine writes refused by the block (addresses 0x9 and 0xF, ratio 3, pump codes 0 and 32, BAND, CTR and TRIM, STATUS bit 0): each returns REJECTED with BAD_WRITE set, changes no other register and leaves LOCK up, and BAD_WRITE then clears; the driver refuses ratio 6, pump code 32 and a clear of LOCK without a bus write; a legal pump code for N = 3 reads back and leaves N = 5 alone |

## Results

From `make sw-test` on commit 64a9b1a, real-number models. All 24 cases pass (simulated_us = 315.3, cases = 24, misses = 0).

| Case | Result |
|---|---|
| startup_n3, _n4, _n5 (tt) | LOCK pin 2.83, 3.36, 3.44 µs and READY 5.51, 6.04, 6.12 µs after the start; bands 19, 10, 5; TRIM 0 |
| startup_ss_n3, _n4, _n5 | LOCK 2.83, 3.36, 3.66 µs, READY 5.51, 6.04, 6.34 µs; bands 11, 5, 1; TRIM −2 |
| startup_ff_n3, _n4, _n5 | LOCK 2.96, 2.80, 2.76 µs, READY 5.64, 5.48, 5.44 µs; bands 30, 19, 12; TRIM +2 |
| ratio_change_n4_to_n5 | LOCK 3.40 µs after the write, band 5 |
| ref_pulse_missing, ref_pulse_added | LOL read at the first poll, 10 REF cycles after the pulse; LOCK read again after 160 and 60 REF cycles of waiting |
| lol_ring_out_of_reach | LOCK read again after 210 REF cycles of waiting once the ring was restored |
| late_current, 1 µs | BAND_FAIL set and kept, and LOCK after the automatic restart at 4.85, 5.30, 5.35 µs at N = 3, 4, 5 |
| late_current, 5 µs | N = 3 and 4 lock on the short current (2.50 and 3.11 µs), lose lock when it arrives and lock again at 15.68 and 16.45 µs with LOL kept; N = 5 reaches no band on the short current, sets BAND_FAIL and LOCK_TIMEOUT and locks at 11.38 µs |
| late_current, 10 µs | as at 5 µs, LOCK again at 20.68 and 21.45 µs at N = 3 and 4, and at 13.36 µs at N = 5 |
| never_locks_n3 | NO_LOCK after 22 µs with BAND_FAIL, LOCK_TIMEOUT and LOL |
| illegal_writes | pass |

Two faults were planted in the driver, each in a scratch build that was then reverted. A TRIM sign read the wrong way round missed the six ss and ff start-ups (at tt the trim is 0), and a read-back of LOL without the two-cycle wait after the clearing write missed ref_pulse_missing, ref_pulse_added and lol_ring_out_of_reach, because the clear then returned LOL_HELD.

The run of commit 72ce45e (24 cases then too) took 11.9 CPU-seconds (10.7 user and 1.2 system) and 12.0 s of wall time for the driver compile, the Verilator build and the test, on a machine with a load average of about 8 on 8 cores. The test binary alone takes about 0.2 CPU-seconds for 312.9 µs of simulated time.

On the sequencer before the automatic restart (commit a8d835b, logic of 55ccb47), with the late current set as the ring's scale because the ring model had no current setting yet, all nine late-current cases missed and the eight others of that time passed (the corner start-ups and the added pulse came later). Without the restart, a search on the short current either ended in BAND_FAIL and stayed there, or locked on a wrong band (6 in place of 19 at N = 3, 1 in place of 10 at N = 4) that lost lock when the current arrived, with VCTRL at 0 V and no way back short of a ratio write. The ring's scale steps the speed at once, while the current setting passes the bias filter as a real IREF would. On the restarting sequencer both settings gave 17 passes of the 17 cases of that time.

## Failures met

Verilator 5.032 (Debian's package) turned the ring model's bench settings into local variables of the functions that write them, so a setting written from the harness was lost: the ring ran at its nominal speed, and the out-of-reach, late-current and never-locks cases missed. Verilator 5.046 kept them. The build now passes `-fno-localize`, and with it both versions print the same test log, line for line, for the 24 cases on the merged logic. `--no-sched-zero-delay` is not used, because 5.032 does not have it, so the ZERODLY warning is waived and Verilator keeps scheduling for delays that could be zero.
