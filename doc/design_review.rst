Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below carries the case that fails, its
severity, the fix taken into the plan, and the test or run that covers it with that
test's state. A second reading of the plan and the specification, with no simulation,
added the cases S1 to S3. The review of the first closed loop added L1 to L7, the review
of the revised plan V1 to V4, the review of the landing of logic, model and corners M1 to
M8, the review of its repairs N1 to N5, the review of the landing of the repairs P1 to P7,
and the review of the repairs to the plan Q1 to Q7.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - The output was gated until lock and trim were done, but the duty detector
       averages that output, so every decision says "low", both trim searches
       saturate and the clock never opens.
     - high
     - A glitch-free enable ahead of the corrector opens at LOCK, the trim runs on the
       running clock, READY marks the trimmed clock, and TRIM_FAIL leaves TRIM at
       mid-scale with the clock running.
     - Logic-bench case no_trim_while_gated, and a watch in every case that no trim
       step runs while CLKEN is low: built, passing. The enable is in the output
       buffer's path in the ten-cycle loop runs (built, clock enabled from the start).
   * - R2
     - ss, N = 5: the band search can end one step plus a count from the target,
       beyond what VCTRL reaches from VMID, and no flag is raised.
     - high
     - A neighbour count keeps the nearer band; the ring reaches half a step plus
       two counts from VMID; BAND_FAIL on the final count; LOCK_TIMEOUT at 8 us.
     - Ring bench rows reach_2g7, reach_3g6 and reach_4g5 (margin at least 0): met
       at tt, ss and ff by the reworked ring (2.80 % worst, at ss). Logic-bench cases
       band_edge_n3, band_edge_n5, band_edge_ss_n5, below_lowest_band and
       above_highest_band: built, passing.
   * - R3
     - The duty bench with the full trim search at the REF rate would take 12 to 20
       core-hours against 3 for the whole of CI.
     - high
     - One comparator decision per trim code with the averaging capacitors preset,
       CHOP polarities as separate runs, the REF-rate search in the logic bench.
     - Every bench prints the CPU time of its runs (cpu_s). The duty bench: built,
       one comparator decision per code from a settled restart, the CHOP polarities
       as separate runs, three seeds, 2962 CPU-s for its six corner-runs in the
       design runs (duty notes). The REF-rate search on transistors from a stopped
       clock: make duty-ref, run once at tt on fe32367 (seed 4501, the trim RTL in the
       run through d_cosim, 8727 CPU-s): applied code +4 and 49.70 %, as the duty bench;
       each polarity's last decision fell one code further out (duty notes).
   * - R4
     - With loop gain 0.7 to 1.4 the bandwidth and peaking rows fail at the ends of
       the window.
     - medium
     - Gain window 0.8 to 1.25, ICP in steps of IREF/4, Kvco/f held to 0.33 to 0.42
       per volt, the model centred on 4 MHz with the sampling delay.
     - ICP steps of IREF/4 are in the bias block (built). Model bench rows at every
       corner and ratio with the register block's code: bandwidth_low (3.19 MHz
       worst, ss), peaking (1.23 dB worst, ff) and bandwidth_high (5.94 MHz worst,
       ff) met.
   * - R5
     - ss, N = 5, low gain: the slow closed-loop pole and a second count window
       push reset to LOCK to 4.4 to 5.1 us.
     - medium
     - Shorter first count windows, divider reset on REF at release, count windows
       running while PERR is watched; preset VCTRL from the last count if the
       model shows more than 4.5 us.
     - Model-bench lock_time at every corner (worst release, gain at its low end):
       met, 4.48 us worst (ss). The logic bench asserts LOCK within 5 us in every lock case: built,
       passing (4.29 us worst, ss band edge). The divider is released in step with
       REF in the loop runs (built).
   * - R6
     - Edge spacing at ss, 4.5 GHz: 2.3 to 3 ps of stage-delay mismatch per edge
       gives a worst spacing error of 8.1 ps against 6 ps.
     - medium
     - At most 0.8 ps per stage edge and 0.6 ps per tap-and-combiner path (1 sigma,
       ss), devices sized by gm/Id at ss.
     - One-stage mismatch bench at ss, with its result in the ring's notes: built.
       The reworked ring gives 0.79 ps (0.85 ps scaled to 500 MHz) on the falling
       stage edge against 0.8 ps, still open (tap_path_mismatch). Spacing bench over
       five seeds at ss: built, met (3.94 ps, 3.91 ps at wire 2, spacing notes); the
       falling edge's part of the worst spacing is 1.77 ps, so the 0.8 ps budget is
       not what the row needs.
   * - R7
     - A ten-cycle transistor run from a fitted preset mostly measures the preset,
       not the response to the 1 ns step.
     - medium
     - Two ten-cycle runs from the same preset, one with the step and one without;
       their difference is what is compared.
     - Loop bench runs both at every corner and prints the difference in VCTRL and in
       feedback edge time, the count in each, and model_error_pct against the loop
       model: built; the row model_agreement is judged by sign-off.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - S1
     - The band is chosen once at start-up, cold and at high supply; heating to
       125 C and a supply sag then move the ring by more than the fine range left,
       VCTRL leaves its compliance range and lock is lost, while every bench picks
       its band afresh at its own corner.
     - high
     - The fine reach must cover the residual search error plus the supply and
       temperature drift after the search, with Kvco and Icp rescaled to keep the
       loop gain. A ring check keeps the band found at one extreme and requires the
       target to be covered at the other.
     - Ring bench rows drift_2g7, drift_3g6 and drift_4g5 with the CTR DAC: met at
       tt, ss and ff, at least 9.1 % (sign-off run). The logic-bench case drift_ramp
       (real-number models refitted to this ring) holds LOCK over the whole range.
   * - S2
     - A ratio written after LOCK changes NSEL but not BAND, so the ring cannot reach
       the new target, and nothing restarts the search.
     - high
     - A ratio write restarts the whole sequence with CLKEN low, PRESET on and the
       timers cleared; the logic bench changes the ratio after LOCK and during the
       search.
     - Logic-bench cases ratio_after_lock and ratio_during_search: built, passing.
   * - S3
     - The duty detector's filters start at the rails while the clock is gated, and
       16 decisions after CLKEN come before the filters have crossed over, so one
       polarity ends near code zero and READY rises with a 2.5 % error.
     - medium
     - The detector's worst RC and the wait before each set of decisions (longer
       after CLKEN) are stated in the output buffer's description, and the logic
       bench models the slow-corner RC starting from a stopped clock.
     - The waits are stated in the output buffer's notes (8 REF cycles after CLKEN
       rises, 6 after each TRIM change, both for ss passives). Logic-bench case
       detector_ss_stopped_clock: built, passing (TRIM -27, 50.08 %).

Findings of the first closed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - L1
     - tt, N = 5, band 9: the ring moves from 542.8 to 447.8 MHz between -40 C at
       0.735 V and 125 C at 0.665 V, more than its fine range, so a band found cold
       loses lock hot.
     - high
     - Background centring: an 8-bit CTR current DAC on the starving current,
       stepped from a VCTRL window comparator after LOCK.
     - Ring bench rows drift_2g7, drift_3g6 and drift_4g5 (a band picked at one
       temperature and supply extreme must hold its target at the other over the
       CTR range): met at tt, ss and ff, at least 9.1 % (ring bench of the
       clean-clone sign-off run in the README). ctr_step and ctr_monotonic: met. ctr_range_lo and ctr_range_hi
       (+-25 %): missed, about -20 % and +19 % (pending, with the reason). Logic-bench
       case drift_ramp: built, passing on the real-number models refitted to this
       ring. The window comparator vwin: built, with its bench at every corner
       (rows vwin_window and vwin_power), and in the analog top and the loop decks.
   * - L2
     - Kvco/f fell to 0.265 /V at ss and 0.20 /V at ss and -40 C, so adjacent bands
       no longer overlapped and the reach margins were negative.
     - high
     - Wider ring switches so the stage follows its starving current, and a V-to-I
       with a supply part; Kvco/f held within 1.4 to 1.
     - Ring bench at every corner: band_overlap and reach rows met at tt, ss and ff;
       own rows kvco_f_* (at least 0.35 /V), kvco_f_ctr_min and kvco_ratio, with CTR
       at mid-scale and at both ends: met at tt, ss and ff, spread 1.18 to 1.22
       (sign-off run). The crossings were run before the CTR DAC (0.438 to
       0.575 /V over the corners, both crossings and bands 0 to 31) and not again
       with it.
   * - L3
     - At ff the slowest band ran at 311 MHz, so 2.7 GHz was not covered.
     - medium
     - The bank and bias set so that 300 and 500 MHz are inside at every corner.
     - cover_2g7 at ff: met, 7.37 %.
   * - L4
     - Leaf cells were device symbols joined by labels, with no wire.
     - medium
     - Each leaf cell drawn by hand with wires.
     - ring_stage, ring_vi, ring_tap, bias_mirror, bias_vmid, pfd_starve, lpf,
       the vwin cells and the detector, pump and divider cells are drawn with
       wires. The combiner and output buffer cells are still to be drawn
       (cells_drawn).
   * - L5
     - The ring and loop benches alone took 74 of the 120 minutes of CI.
     - medium
     - A CPU budget per bench, printed CPU time, fewer and shorter runs.
     - Every bench prints cpu_s. The ring bench came down from 194 to 77
       CPU-minutes, and went up to 206 with the CTR DAC (its ends, the drift runs
       and the DAC sweep), over its budget of 140 (ci_cost). The clean-clone run
       took 107 minutes, over the 100 allowed; the loop bench's settling runs at tt
       and ss now start beside the ten-cycle runs, not yet measured in a whole CI
       run (README).
   * - L6
     - The settling run ends about 20 ps off zero with a ripple at the reference
       rate, and the pump's UP/DN mismatch is 7 to 12.5 % sigma.
     - medium
     - The model states the static phase offset and the reference spur.
     - Model bench figures from the pump's mismatch seeds: static phase offset
       19.4 ps (3 sigma) and reference spur -85.7 dBc at CLKOUT at tt: built.
   * - L7
     - The whole transistor loop has never settled.
     - low
     - make loop-full runs 0.6 us at tt and compares with the settling run.
     - make loop-full on db87e08: ran to 600 ns, every analog block on transistors;
       the phase error stays within 2.85 % of the step of the settling run's at all
       59 REF edges, and reads -62.5 ps against -61.3 ps at 580 ns (4082 CPU-s). Neither
       run has met the 50 ps lock rule by 0.6 us; the lock verdict stays with the
       1.2 us settling run (doc/loop_full.md).

Findings of the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - V1
     - An abrupt 0.25 % CTR step moves the ring phase by up to 176 ps and fires
       PERR, and four in a row set LOL.
     - high
     - The CTR current reaches the ring through a 5 us low-pass; the PERR window is
       held within 150 to 250 ps at every corner.
     - PERR window 183 to 192 ps at tt, ss and ff (window bench, detector notes):
       met. Model figure ctr_kick_ps: built. Logic-bench case ctr_step_gain_0p8 with
       the 150 ps window: built, passing. The DAC's low-pass: built, 3.3 Mohm and
       2 pF on every switch gate (6.6 us, 5.05 us at the low passive corner).
   * - V2
     - A saturated trim leaves CLKOUT at 59 %.
     - high
     - Trim range of at least +-10 % in steps of at most 0.4 %; a saturated search
       keeps its end code and sets TRIM_FAIL.
     - Logic-bench case trim_fail: built, passing. The rebuilt corrector reaches
       -10.6 to +11.3 % in monotonic steps of at most 0.392 % at every corner and
       wire load (output buffer notes), and the duty bench applies the logic's
       saturation rule: built, duty_cycle and duty_cycle_wire2x met at every corner
       with no search saturated (0.46 to 0.85 %, clean-clone run of 3d26f4d). Open
       on the pending list (outbuf_trim): a 1 nS leak on every node for the
       operating point at ff, and the comparator's balance with settled filters.
   * - V3
     - One pump code per ratio cannot hold the loop gain when Kvco/f spreads 1.57
       to 1; the benches hid it by picking the code at each corner.
     - medium
     - Kvco/f held within 1.4 to 1; the model and loop benches use the register
       block's code.
     - The register block resets every ratio to pump code 12, and the model and
       loop benches use that code at every corner: built. With Icp at +-3 sigma the
       loop gain spans 0.75 to 1.40 of nominal over the corners (model bench of
       the sign-off run with the CTR DAC), past the planned 0.8 to 1.25 at ss (low
       end) and at tt and ff (high end), and bandwidth_low and bandwidth_high are
       met at every corner (2.90 MHz lowest at ss, 5.82 MHz highest at ff). The loop
       bench locks at tt, ss and ff with that code.
   * - V4
     - CI would need about 101 minutes on 8 cores.
     - medium
     - Budgets restated from measured costs; VCTRL stepped inside one transient;
       the longest runs first.
     - Every bench prints its CPU time; the loop bench starts the ff ten-cycle runs
       first. The CI time of the clean-clone run is in the README.

Findings of the landing of logic, model and corners
---------------------------------------------------

The landed design was read and run again, beyond the project's own benches: the CTR DAC
through code changes with its real filters, the bias from power-up and after a ratio
write, a supply step, the preset and release on transistors, the bias noise by device,
and the logic against cases its bench did not hold. The repairs were then reviewed
themselves (N1 to N5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - M1
     - CTR 128 to 127 at tt: each bit is low-passed on its switch gate, a leg turns on
       near 0.35 V of gate and off only below 0.2 V, so on a carry the starving
       current bumps by 6 to 8 % for about 6 us, about 1 ns of phase error.
     - high
     - Legs switched at logic speed, one filter on the DAC's summed current ahead of
       the point where VCTRL's fine part joins.
     - Bias bench rows ctr_glitch (at most 0.25 %) and ctr_kick (at most 50 ps,
       the measured trajectory through the loop model at gain 0.8): built, met.
       The DAC filters the static part once on its summed current and scales the
       fine part at once through legs of one tail and one steering pair each. The
       per-bit filters gave 8.05 % and 1359 ps at tt, and a split-master DAC
       (filtered coarse part, unfiltered fine part), tried in design runs, kicked
       the lines by up to 3.9 % for a nanosecond as its fine legs turned on (ring
       notes). Figures by corner in the README.
   * - M2
     - A ratio write after centring, or a power-up, lets the band search run on a bias
       whose filters have not settled (8 % low at the search, 0.51 of final after
       power-up).
     - high
     - Transmission gates across every bias filter resistor, on while PRESET is on;
       every restart sets CTR to its reset code.
     - Bias bench row bias_settle (at most 0.5 %, from power-up and from CTR 78):
       built, met at tt (0.0005 %). Logic-bench cases powerup_empty_filters and
       ratio_after_centring, on real-number models that start from the filters'
       real state: built, passing.
   * - M3
     - (a) LOL cleared while the loop is out of reach stays clear; (b) with CTR at an
       end LOCK and READY toggle every 1.28 us; (c) a ratio write on the LOCK edge lets
       LOCK through for a cycle; (d) with REF stopped LOCK and READY stay high.
     - high
     - Loss conditions held as levels that set LOL again after a clear; the CTR-end
       condition sets LOL alone; a ratio write blocks the LOCK rise; a REF-loss
       detector on CKR gates LOCK and READY.
     - Logic-bench cases lol_clear_out_of_reach, ctr_past_end,
       ratio_write_at_lock_edge and ref_stop: built, passing.
   * - M4
     - A 20 mV supply sag moves the ring by about 1.1 % within two periods, so a
       10 mV step fires PERR for 15 to 49 cycles.
     - high (outside the specification's rows)
     - The pushing is printed and stated; a supply-independent bias and a regulated
       ring supply are the next steps.
     - Ring bench figures pushing_2g7/3g6/4g5_pct_per_10mv at every corner, and the
       model bench's jitter per nV/rtHz of supply noise at tt: built (README).
       Not reduced.
   * - M5
     - The bias noise was added as fully correlated across VBP and VBN and the pump's
       noise scaled by its duty at every offset, which overstated both.
     - medium
     - One noise output of both lines with their own transconductances; the pump's
       white part folded through its on-time; the bias chain at four times its
       current.
     - Model bench row jitter at tt with the corrected method: met (README), 3.82 ps
       in the model bench run at tt before the sign-off run, against 6.45 ps at the
       former bias current.
   * - M6
     - The detector, never reset while the divider is held, keeps UP on through the
       preset, and VCTRL rises 78 mV before the first FB edge.
     - medium
     - The detector is held in reset while RSTB is low; RSTB rises on the ring clock
       so that the first FB edge follows the next REF edge.
     - Bias bench row release_step (at most 10 mV): built, met at tt (0.019 mV).
       Logic-bench case release_timing (first FB edge 0.47 to 2.32 ns after REF):
       built, passing.
   * - M7
     - CI took 107 to 118 minutes with five of the nine benches.
     - high (delivery)
     - 480 CPU-minutes for the spec check with a share for each bench, the pump-leg
       fault on the bias bench, fewer and shorter runs, saved vectors only.
     - Every bench prints cpu_s; the CI time of the clean-clone run is in the README.
       The clean-clone run of 0bfb18a took 65 minutes and 493 CPU-minutes, its
       spec check 472 against 480, with the band table at the two VCTRL limits;
       the ring, loop, model and window benches are still over their shares, so
       the room for the duty, spacing and flow benches is not free (ci_cost,
       pending). The clean-clone run of 00348f3, with the same decks and the
       model bench at normal priority, took 80 minutes and 609 CPU-minutes: every
       bench took 1.2 to 1.4 times the CPU of the run of 0bfb18a.
   * - M8
     - Figures in the block notes came from analysis scripts kept outside the
       repository.
     - low
     - Each figure from a committed script with tests, or removed.
     - design/devmeasure.py (tested) reproduces the combiner, output buffer and
       window comparator figures from their development decks; the other notes name
       their bench commands, and the figures whose scripts were not kept are removed.

Findings on the repairs
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - N1
     - Keeping CTR across a ratio write lets the residuals of two searches stack, past
       the CTR range once the chip heats.
     - high
     - Every restart sets CTR to its reset code, with the filters bypassed.
     - Bias bench row bias_settle from CTR 78 (met at tt); logic-bench case
       ratio_after_centring: built, passing.
   * - N2
     - The faults did not fit their share, and none would move a row of the model.
     - high (delivery)
     - The pump-leg fault moves to icp_weight on the bias bench; a slip in the CTR
       smoothing caught by ctr_kick.
     - Pump-leg fault on icp_weight and CTR-smoothing fault (the DAC's filter
       capacitor at a hundredth) on ctr_kick: built, both caught by the bias bench
       (112.6 ps at tt with the fault against 8.9 ps clean).
   * - N3
     - Loss rules that act whenever LOCK is low flag every start-up and ratio write.
     - high
     - PERR, count and REF-loss conditions armed at the first LOCK after a restart
       and held until the next.
     - Logic-bench case no_lol_through_restarts (ss, gain 0.8, N = 5, 3, 4) and a
       check in every case that LOL stays clear before the first LOCK: built,
       passing.
   * - N4
     - -25 % from mid-scale in 128 codes needs an average step of 0.225 % against
       the 0.25 % row.
     - medium
     - The headroom of each route is stated (ring notes); the reset code stays 128.
     - ctr_step and ctr_monotonic: met. ctr_range_lo and ctr_range_hi: missed,
       on the pending list with their attempts.
   * - N5
     - Steering each leg through its own filter switches each leg in 1 to 2 us at a
       time set by its offset, 42 to 73 ps of kick.
     - medium
     - Legs at logic speed, the filter on the summed current; ctr_kick held to 50 ps.
     - ctr_glitch and ctr_kick on the bias bench at every corner: built, met
       (M1).

Findings of the review of the landing of the repairs
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - P1
     - The same decks took 32.8 minutes and 248.7 CPU-minutes on one machine and
       80.1 minutes and 609.2 CPU-minutes on the machine of the last landing, which
       leaves no room for the duty, spacing and flow benches.
     - high for delivery
     - Shares held as CPU-minutes of the machine that runs CI (spec check 520, faults
       40); the ring and loop benches cut in simulated time before the duty and
       spacing benches land.
     - Every bench prints cpu_s, and cpu_budget.py sums the clean-clone run
       recorded in the README. The ring bench simulates 909, 949 and 821 ns at tt,
       ss and ff against 1147, 1195 and 1099 (side-by-side runs, ring notes) and the
       loop bench makes one transistor run per corner (0.82 of its CPU at tt): built.
       The clean-clone run of 3d26f4d held every share (spec check 285.5 of 520
       CPU-minutes, 43.7 minutes); at the slower figure of the run of 00348f3 it
       would not, so ci_cost stays on the pending list.
   * - P2
     - A 10 mV supply step at ff moves the starving current by -1.1 % within 5 ns
       and by -2.3 % once the DAC's filter has followed, and only the first was
       printed.
     - high for a product, outside the rows
     - The bias bench prints the fast and the settled response and the phase error
       of a supply step through its loop model at every corner.
     - Bias bench figures at every corner (supply_fast_pct_per_10mv,
       supply_settled_pct_per_10mv, the phase error of a 10 mV step): built. The
       review's 55 ps is the slow part alone; with the ring's fast pushing the
       estimate is 68, 190 and 161 ps per 10 mV at tt, ss and ff (bias notes). The
       ring whose two responses are small and equal is not built.
   * - P3
     - IREF arriving 5 us after VDD: the band search runs on a current 38.7 % low,
       and nothing restarts the sequence.
     - medium
     - Automatic restart after LOCK_TIMEOUT or BAND_FAIL, IREF valid before RSTN in
       the datasheet.
     - Logic-bench cases iref_before_lock_n3, _n4 and _n5 (the ring model's current
       38.7 % low for the first microsecond): built, passing; each search ends in
       BAND_FAIL, one automatic restart follows and LOCK rises 3.4 to 4.3 us after the
       current arrives, with no register write. The driver test under Verilator runs
       the same at 1, 5 and 10 us: passing. The datasheet states that IREF must be
       valid before RSTN rises.
   * - P4
     - One missing or extra REF edge slips a cycle, and nothing bounds the clock
       the cores see meanwhile.
     - medium
     - The ring bench prints the frequency bound with VCTRL at either rail; the
       logic bench runs one missing and one extra REF edge.
     - Ring bench bound figures at every corner (bound_fast_* and bound_slow_*):
       built, 5.15 to 5.31 GHz and 3.77 to 3.87 GHz at 4.5 GHz, CTR 128 (ring
       notes). Logic-bench cases ref_missing_edge and ref_extra_edge: built,
       passing; LOL is set, LOCK and READY drop and the loop relocks without a write
       after 1.77 and 0.84 us, and the model ring moves +0.94 to -5.54 % and +3.60 to
       -0.74 % of its target (logic notes, datasheet).
   * - P5
     - NSEL takes a written ratio one REF cycle before the restart, with LOCK,
       CLKEN and RSTB still high.
     - low
     - NSEL changes in the cycle in which PRESET rises and RSTB falls, and READY
       falls with LOCK.
     - Logic-bench watches in every case that NSEL never differs from the running
       ratio while RSTB, LOCK or CLKEN is high, and that READY is never high with LOCK
       low: built, passing (52 cases, rtl bench).
   * - P6
     - CTR 0 to 1 kicks 9.7 ps at ff, above the 9.4 ps printed, because the carry
       list left out the ends.
     - low
     - The bias bench adds 0 and 1, and 254 and 255, both ways.
     - ctr_glitch and ctr_kick with the carries 0 and 1, 254 and 255, both
       ways: built, met; CTR 0 to 1 is now the worst kick at every corner (9.2, 8.4
       and 9.7 ps at tt, ss and ff, bias notes).
   * - P7
     - The README's port table described a filter on each CTR bit, the former DAC.
     - low
     - The table describes one filter on the static legs' summed current.
     - Reading: done.

Findings on the repairs to the plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - Q1
     - N = 3 at tt with IREF valid 10 us after RSTN: LOCK rises on the short bias,
       is lost when the current arrives, and nothing restarts; a restart that clears
       the timers also hides a chip that never locks.
     - medium
     - Restart also when LOCK has stayed low for 8 us after it was up; LOCK_TIMEOUT
       counts from RSTN or a ratio write only.
     - Logic-bench cases iref_after_lock_n3, _n4 and _n5 (the current arrives 2 us
       after the first LOCK): LOCK falls, LOL is set and LOCK returns 10.8 to 11.4 us
       later through the 8 us restart, with no LOCK_TIMEOUT; never_locks: 11
       automatic restarts in 20 us with BAND_FAIL, LOCK_TIMEOUT and LOL set and kept:
       built, passing.
   * - Q2
     - The loop bench's short transistor runs held seven REF cycles, below the
       specification's ten.
     - high
     - Ten REF cycles after the step at every corner, the preset's drift measured
       before the step in the same run.
     - The loop bench's step10 run at every corner: three REF cycles from the
       preset and ten after the 1 ns step, the drift fitted on the three before it:
       built, locked at tt, ss and ff in the design runs (loop notes). At ss the drift
       removal is 12.9 ps off a run without the step, so the ten-cycle model error
       reads 11.55 against 12.42 % (loop notes).
   * - Q3
     - A combiner fault would be a fifth planted fault, past the faults' share.
     - medium for delivery
     - Four faults: logic, pump leg, CTR smoothing and the flow's; no combiner
       fault.
     - The faults check: four built (the flow's leaves hold repair out, and the
       flow bench's slack_fast gave -65.9 ps with it in a scratch copy); caught in
       the clean-clone run at the end (README).
   * - Q4
     - A step inside the supply range can be 70 mV, about 390 ps at ff, twice the
       PERR window.
     - high for a product, outside the rows
     - The bias bench prints the phase error of the largest step each way the range
       allows, and the largest step that sets no PERR.
     - Bias bench figures of the largest steps (70 mV down at ff, 70 mV up at
       ss, 35 mV each way at tt) and the largest step that sets no PERR: built. Each
       is printed for the whole current trajectory and for the slow part alone; a
       few millivolts set PERR by the estimate of the bias notes. The ring that holds
       a 70 mV step is not built.
   * - Q5
     - The frequency bound from VMID understates the fast side by 8 %, because
       centring can leave the loop at VCTRL 0.28 V.
     - medium
     - The bound is the target times f(VDD)/f(0.28 V), and f(VSS)/f(0.42 V), in each
       picked band at CTR 0, mid-scale and 255.
     - The ring bench's bound at 0.28 and 0.42 V in each picked band at CTR 0,
       128 and 255, every corner: built (P4).
   * - Q6
     - ss at -40 C, PERR clear from the release: LOCK never rises, as the clear
       count had to be exactly 31.
     - high
     - LOCK once PERR is clear 32 cycles and a window is good, either order.
     - perr_clear_ss_cold_n5: built, passing.
   * - Q7
     - The datasheet counted the codes left after trim as margin for the ring's own
       edges, which the ideal-phase duty bench never ran.
     - medium
     - Claim withdrawn; the before-trim duty named as with ideal tap phases.
     - Open: ring_duty_share, pending list.
