# Whole transistor loop at tt

`make loop-full` runs `ECPLL_CORNER=tt python3 benches/loop/loop_full.py`. It takes the loop bench's preset at tt (the band, the lock VCTRL and the first feedback edge from the ring block runs and the pre-run, and the register block's pump code), runs the whole loop with every analog block on transistors for 0.6 µs with the reference 1 ns late from the first edge, and compares its phase error with the settling run's. The settling run is the loop bench's own deck (transistor detector, pump, filter and bias, with the fitted behavioural ring and divider), run from the same preset beside the pre-run, so the two runs differ only in the ring and divider (design review L7). It is a make target outside CI because of its length.

The comparison takes the detector error (REF less FB) at each REF edge of both runs, edge by edge from the first, and prints the largest difference in percent of the 1 ns step and both errors at the last edge both runs hold. The script exits non-zero if either run stopped short or an edge has no partner. While the run goes, `python3 benches/loop/loop_full.py --report` reads the raw file as far as it is written and gives the same figures over the edges reached, with the CPU time of the running ngspice. `--stop NS` makes a short trial in a folder of its own.

## Result

One run at commit db87e08 (schematic transistors, tt, one ngspice thread, started at the same time as other designers' runs and at first beside the last part of a sign-off run). The command was the make target's own line, `ECPLL_CORNER=tt build/venv/bin/python benches/loop/loop_full.py`. The run reached its end of 600 ns with exit code 0.

| Figure | Value |
|---|---|
| REF edges compared | 59 (0 to 580 ns after the first) |
| Largest difference, whole loop less settling run | −2.85 % of the step, at the edge 90 ns after the first |
| Error at the last edge (580 ns), whole loop / settling run | −62.5 ps / −61.3 ps |
| Difference at the last edge | −0.12 % of the step |
| CPU time of the whole-loop transient | 4082 s (68 minutes of wall time, about 6.8 CPU-s per simulated ns) |
| CPU time in all (ring block runs 285 s, pre-run 62 s, settling run 339 s, whole loop) | 4768 s |

The detector error at selected edges, from build/loop_full/tt/phase_error.txt of that run:

| Time after the first REF edge (ns) | 0 | 20 | 50 | 90 | 150 | 200 | 300 | 400 | 500 | 580 |
|---|---|---|---|---|---|---|---|---|---|---|
| Whole loop (ps) | 1018 | 799 | 345 | 10.8 | −115.0 | −124.2 | −107.0 | −87.6 | −72.5 | −62.5 |
| Settling run (ps) | 996 | 778 | 354 | 39.3 | −96.4 | −114.8 | −103.9 | −86.2 | −71.1 | −61.3 |

The two runs agree within 3 % of the step at every edge. The whole loop starts 22 ps further from lock (the REF driver's edge and the pre-run's first FB edge against the settling run's preset phase), falls through zero about 7 ns earlier (near 93 ns against 100 ns) and runs up to 28.5 ps below the settling run between 90 and 140 ns. From 250 ns on the two errors stay within 5 ps of each other. The behavioural ring of the settling run therefore stands for the transistor ring and divider over the step response at tt, and the model agreement row, which is judged against the settling run, holds for the whole loop as well to within these few percent.

Note that neither run is locked at 0.6 µs by the bench's rule (each of the last 20 cycles under 50 ps). They undershoot to −124.6 and −115.1 ps (at 190 and 210 ns) and return through the filter zero slowly, still at −62 ps after 580 ns, as the loop model's phase-step response does at this gain. The lock decision of the loop bench comes from its 1.2 µs settling run and is not repeated here.

## Earlier attempt

The first start of this target, with the first ring and a 4 µs run, was stopped by hand after 53 minutes with the transient at 96.7 ns and 2502 CPU-s spent. It was started with the reference aligned to the second feedback edge of the pre-run, so its early error held a detector pull of most of a reference period. That fault was fixed in the loop bench before this run (doc/notes/loop.md). The target now runs 0.6 µs, which fits in about 70 minutes of one core.
