Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below carries the case that fails, its
severity, the fix taken into the plan, and the test or run that covers it with that
test's state. A second reading of the plan and the specification, with no simulation,
added the cases S1 to S3.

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
     - Logic-bench case with the detector model on the gated output: pending, the
       logic is not built yet. The enable is in the output buffer's path in the
       ten-cycle loop runs (built, clock enabled from the start).
   * - R2
     - ss, N = 5: the band search can end one step plus a count from the target,
       beyond what VCTRL reaches from VMID, and no flag is raised.
     - high
     - A neighbour count keeps the nearer band; the ring reaches half a step plus
       two counts from VMID; BAND_FAIL on the final count; LOCK_TIMEOUT at 8 us.
     - Ring bench rows reach_2g7, reach_3g6 and reach_4g5 (margin at least 0) at
       every corner: built. Logic-bench cases at the band edges: pending, the logic
       is not built yet.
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
     - ICP steps of IREF/4 are in the bias block (built). The model bench rows
       bandwidth and peaking at every corner and ratio: pending, the model is not
       built yet.
   * - R5
     - ss, N = 5, low gain: the slow closed-loop pole and a second count window
       push reset to LOCK to 4.4 to 5.1 us.
     - medium
     - Shorter first count windows, divider reset on REF at release, count windows
       running while PERR is watched; preset VCTRL from the last count if the
       model shows more than 4.5 us.
     - Model-bench lock time and logic-bench assertion: pending, the model and the
       logic are not built yet. The divider is released in step with REF in the
       loop runs (built).
   * - R6
     - Edge spacing at ss, 4.5 GHz: 2.3 to 3 ps of stage-delay mismatch per edge
       gives a worst spacing error of 8.1 ps against 6 ps.
     - medium
     - At most 0.8 ps per stage edge and 0.6 ps per tap-and-combiner path (1 sigma,
       ss), devices sized by gm/Id at ss.
     - One-stage mismatch bench at ss, used to size the stage and tap devices, with its
       result in the ring's notes: built. Spacing bench over five seeds: pending.
   * - R7
     - A ten-cycle transistor run from a fitted preset mostly measures the preset,
       not the response to the 1 ns step.
     - medium
     - Two ten-cycle runs from the same preset, one with the step and one without;
       their difference is what is compared.
     - Loop bench runs both and prints the difference in VCTRL and in feedback edge
       time, and the count in each: built. The comparison with the model: pending,
       the model is not built yet.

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
     - Pending (band_drift): the ring check is not built yet.
   * - S2
     - A ratio written after LOCK changes NSEL but not BAND, so the ring cannot reach
       the new target, and nothing restarts the search.
     - high
     - A ratio write restarts the whole sequence with CLKEN low, PRESET on and the
       timers cleared; the logic bench changes the ratio after LOCK and during the
       search.
     - Pending (ratio_restart): the logic is not built yet.
   * - S3
     - The duty detector's filters start at the rails while the clock is gated, and
       16 decisions after CLKEN come before the filters have crossed over, so one
       polarity ends near code zero and READY rises with a 2.5 % error.
     - medium
     - The detector's worst RC and the wait before each set of decisions (longer
       after CLKEN) are stated in the output buffer's description, and the logic
       bench models the slow-corner RC starting from a stopped clock.
     - The waits are stated in the output buffer's notes (8 REF cycles after CLKEN
       rises, 6 after each TRIM change, both for ss passives). The logic-bench case
       from a stopped clock: pending (detector_settling), the logic bench is not
       built yet.
