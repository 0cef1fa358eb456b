Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below carries the case that fails, its
severity, the fix taken into the plan, and the test or run that covers it with that
test's state. A second reading of the plan and the specification, with no simulation,
added the cases S1 to S3. The review of the first closed loop added L1 to L7, and the
review of the revised plan V1 to V4.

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
     - Every bench prints the CPU time of its runs (built for the ring and loop
       benches, figures cpu_s and cpu_*_s). The duty bench itself: pending.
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
       five seeds: pending.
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
     - Pending: not run in this round.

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
     - Logic-bench case trim_fail: built, passing. The output buffer's trim range
       and the duty bench: pending (outbuf_trim, duty rows).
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
