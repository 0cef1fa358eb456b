# Logic flow

We take the logic (rtl/*.sv, top `ecpll_logic`) from RTL to a routed ASAP7 layout with the stock OpenROAD flow scripts of the machine ($FLOW_HOME), unchanged, driven by flow/config.mk and the SDC flow/ecpll_logic.sdc. Yosys reads the SystemVerilog with its built-in read_slang (SYNTH_HDL_FRONTEND = slang) and maps it with the slow Liberty (CORNER = WC). Placement, clock tree, routing and every timing repair then see two corners in one session, CORNERS = slow fast, with the kit's WC and BC NLDM lists (SS at 0.63 V and 100 C, FF at 0.77 V and 25 C). Setup and hold are repaired to 20 ps of margin. The run folders are under build/flow, never under $FLOW_HOME.

A two-corner session is not a fair judge. The SS and FF Liberty describe the XOR, XNOR and half-adder arcs differently (STA-1111 in the flow's logs), so one corner loses those arcs. flow/run.sh therefore reopens the routed database (6_final.odb) twice after the flow, each time with one corner's Liberty alone, the flow's extracted parasitics (6_final.spef), the committed SDC and propagated clocks, and writes the worst setup and hold slack and the slew and capacitance violations of that corner to reports/.../timing_CORNER.txt. flow/corner_timing.tcl is that session.

```
make flow                          # flow/run.sh: the flow and both corner sessions
python3 benches/flow/flow.py       # the same, then the figures
```

## Constraints

Times are in ps and capacitances in fF, the units of the ASAP7 Liberty. A 5 % derate is set on cells and nets (late 1.05, early 0.95), and every clock has 20 ps of setup and 10 ps of hold uncertainty. Inputs are driven by BUFx2 and every output carries 2 fF.

| Clock | Period | Why |
|---|---|---|
| REF | 10000 | 100 MHz reference |
| CKR | 1600 at slow, 720 at fast and in the flow | the band counter counts every band in the search, so CKR runs at the fastest band of the corner: 607 MHz at ss and 1358 MHz at ff (ring bench) |

The flow's own session holds both corners and so takes the 720 ps period at both. The slow session alone takes 1600 ps.

| Port | Clock | Delay max, min (ps) | Note |
|---|---|---|---|
| REG_ADDR, REG_WDATA, REG_WE | REF | 4000, 0 | register writes |
| REG_RDATA, LOCK, LOL, READY | REF | 4000, 0 | |
| PERR | REF falling | 100, 15 | retimed in the PFD on the REF falling edge (21 to 42 ps clock to output) and sampled directly on the next rising edge |
| DHI | REF | 150, 15 | the duty detector decides on the REF rising edge (valid about 70 ps after it), and the trim search samples it directly |
| VHI, VLO | REF | 150, 15 | the window comparator's flops sample on REF (32 to 44 ps at tt), and the centring samples them directly |
| BAND, CTR, NSEL, ICP, TRIM, PRESET, PRESETB, CHOP, CLKEN | REF | 2000, 0 | the analog top has most of the cycle to settle |
| RSTB | CKR | 200, 0 | the divider's own retiming flop samples it on the next ring edge |
| RSTN | none | | false path into the reset synchroniser; its output is timed on REF with recovery and removal checks |

None of the analog inputs goes through a synchroniser in the logic, because each is made on a REF edge in the analog top and holds for a whole REF cycle. FB is not a port of the logic. It runs from the divider to the PFD inside the analog top, and the logic sees the loop only through PERR and the ring clock CKR.

REF and CKR are asynchronous. Every crossing is a two-flop synchroniser (the count gate, the REF toggle of the REF-loss detector, ref_seen, ref_lost), a count that is read two REF cycles after its gate closed, or an asynchronous clear released while nothing counts (count_clear and the divider release). Each crossing keeps a bound of one CKR period with set_max_delay -ignore_clock_latency and has no hold check. The paths from the CKR flop ref_lost to LOCK, LOL, READY and the status bits of REG_RDATA are false paths, because ref_lost gates those outputs as a level when REF stops and no REF edge is there to time them against.

RSTN goes only to a two-flop reset synchroniser on REF, which clears at once and releases the logic on the second REF edge after RSTN rises. The synchroniser's output reaches every flop's asynchronous clear, and the flow times it as a REF path with recovery and removal checks. The CKR flops are released from it too, as a crossing under the bound above, which is safe because their counters hold while the REF side keeps the count gate shut.

**RSTN released straight into every flop.** The first constraints of this flow bounded RSTN at 600 ps to every flop with no removal check, because the logic had no reset synchroniser, and that held only if the chip released RSTN in step with REF. The synchroniser was added to the logic (commit 6fab0c8), the logic bench and the driver test now wait its two REF edges before their first register write, and the SDC false-paths RSTN into it.

## Results

From `build/venv/bin/python benches/flow/flow.py` on commit 64a9b1a (the logic with the automatic restart, the reset synchroniser and the lock rule in either order), the routed layout with extracted parasitics, 2 OpenROAD threads. The first figures, from `signoff sim signoff/ecpll.toml flow` on commit df7bfc8 (the logic before both), are beside them.

| Figure | 64a9b1a | df7bfc8 |
|---|---|---|
| violations | 0 | 0 |
| slack_slow_ps (hold; setup) | 49.84 (809.74) | 54.30 (366.57) |
| slack_fast_ps (hold; setup) | 20.04 (344.21) | 19.56 (341.66) |
| area_um2 | 244.38 | 227.03 |
| cells | 2160 | 2028 |
| cpu_s | 552.8 | 416 |

The violations are the detailed router's DRC markers after its last iteration (detailedroute__route__drc_errors), the nets that break the antenna rule after routing (detailedroute__antenna__violating__nets), the placement faults of the detailed placer, and the max slew and max capacitance violations of each corner session. The area and the cell count are the flow's own (finish__design__instance__area and __count). On 64a9b1a the count includes 166 tap cells and 214 tie cells but no fill, and the block holds 212 flip-flops, 275 repair buffers and a clock tree of 25 buffers and 14 inverters, on a die of 717.8 um2 at 48 % utilisation (the flow's 6_report.json).

check_setup -verbose reports nothing at the fast corner on the routed layout, so no endpoint is unconstrained and no clock is missing. On df7bfc8 the worst setup path at slow was RSTN to a centring flop against its 600 ps bound, which the synchroniser removed. At fast it is the crossing from the band counter to BAND in the sequencer against the 720 ps bound. The worst hold path at both corners is the count gate's synchroniser pair (counter.gate_meta to gate_sync), repaired to the 20 ps margin at fast.

The run on df7bfc8 took 416 CPU-seconds, summed over the flow's processes and both corner sessions, and about 5 minutes of wall time, within the 20 CPU-minutes of the flow bench. Detailed routing is the largest step. The flow's own power report, with its default switching activity and CKR at 720 ps, gives 0.14 mW at slow and 0.22 mW at fast. That is an estimate, not a simulation.

Note that the flow's own logs still end with a setup slack of -70 ps on 64a9b1a (23 endpoints) and warn that not every setup violation was repaired. That is the band counter at the slow Liberty against the fast corner's 720 ps period, a combination that no chip sees. The slow session alone times it against 1600 ps.

## Planted fault

tests/faults/flow_hold_repair_skipped.patch leaves HOLD_SLACK_MARGIN at -1000 ps, the value that skips hold repair in a quick trial run, so no hold buffer is inserted. The flow bench catches it on row slack_fast. Run in a scratch copy of the files of commit df7bfc8 with the patch applied, `python3 benches/flow/flow.py` gave:

| Figure | Planted fault | Design |
|---|---|---|
| slack_slow_ps (hold) | -112.39 | 54.30 |
| slack_fast_ps (hold) | -65.88 | 19.56 |
| violations | 0 | 0 |
| cells | 1915 | 2028 |
| cpu_s | 429.0 | 400.5 (same run outside sign-off) |

Both slack rows fail, the fast one by 66 ps, where the dropped fast corner below missed by less than a picosecond.

## Failures met

**Status bits timed from the ring clock.** The first run ended at -3633 ps of setup slack on REG_RDATA. ref_lost on CKR reaches the status bits of LOCK and READY, and the crossing bound of one CKR period then had the 4000 ps output delay taken off it. The path from ref_lost to the outputs is a level when REF stops, so it is now a false path.

**Band counter at 700 ps at the slow corner.** With CKR at 700 ps at both corners, the 10-bit counter's carry chain missed by 14.6 ps at slow. The ss ring never runs faster than 607 MHz, so the slow session now times CKR at 1600 ps, and the fast session at 720 ps.

**Fanout count crashed OpenROAD.** sta::max_fanout_violation_count stopped the single-corner session with signal 11 in CheckFanouts. The ASAP7 Liberty sets no fanout limit (the flow's own limit metric reads 0), so the count was dropped, and the corner sessions count slew and capacitance only.

**Fast corner left out as the planted fault.** The first planted fault left fast out of CORNERS. The flow then repaired hold at slow only, and the bench gave slack_fast_ps = -0.95 (hold, slow 29.04), run in a scratch copy of commit cadb884 with the patch applied. That is caught, but by less than a picosecond, and a change of the logic could move it either way. The skipped hold repair replaced it.
