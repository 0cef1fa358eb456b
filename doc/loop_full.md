# Whole transistor loop at tt

`make loop-full` (which runs `ECPLL_CORNER=tt python3 benches/loop/loop_full.py`) settles the whole loop with every analog block on transistors at tt, N = 5, from the band and VCTRL that the loop bench's block runs give and the register block's pump code, with the reference 1 ns late. It is a make target outside CI because of its length.

## Record of the run made so far

The target was started once, in the background, while the blocks were being brought together. It was stopped by hand after 53 minutes of wall time, with the transient at 96.7 ns of the 4 µs planned.

| Item | Value |
|---|---|
| Command | `ECPLL_CORNER=tt python3 benches/loop/loop_full.py` (the code of the commit that added the loop bench's predictive band pick) |
| Simulated time reached | 96.7 ns of 4 µs (about 9 reference cycles) |
| CPU time | 2502 s in all, of which about 1850 s for the transient and the rest for the band runs, fit and pre-run |
| Machine load | 8 cores shared with CI and other runs, load average about 30 |
| Verdict | none: the run is far too short for the lock decision, which needs the last 20 of at least 21 cycles |

Phase error at the detector inputs (feedback minus reference) in the reached part, as `python3 benches/loop/loop_full.py --report` computes it from the raw file:

| Reference edge (ns) | 25.3 | 35.3 | 45.3 | 55.3 | 65.3 | 75.3 | 85.3 |
|---|---|---|---|---|---|---|---|
| Error (ns) | 0.74 | 1.16 | 1.25 | 1.21 | 1.11 | 0.99 | 0.86 |

Note that this run was started with the reference aligned to the second feedback edge of the pre-run rather than the first, so the first feedback edge met no reference edge and the detector pulled VCTRL down for most of a reference period before the intended 1 ns error took over. The same fault was found in the ten-cycle runs and fixed in the loop bench (doc/notes/loop.md), so the next run of this target starts from the 1 ns error alone. From 45 ns on, the error falls by about 0.1 ns a cycle, which is a correction of the right sign.

At the rate seen here (about 19 CPU-seconds per nanosecond under that load, roughly half that on an idle core), the 4 µs run would take some 10 to 20 CPU-hours. It was not run to the end.
