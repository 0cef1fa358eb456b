# Combiner and output buffer with every wire load doubled

On ASAP7 nothing analog is drawn, so the combiner and the output buffer, the two blocks that run at core frequency, are run again with every wire load doubled (corner parameter wire = 2) in place of an extracted layout. Every local net carries {0.15f*wire*cspread}, each tap-to-combiner net 1 fF times wire and the CLKOUT net 2 fF times wire, so wire = 2 doubles all of them at once. This page compares each margin of the two blocks at wire 1 and 2 at every corner.

All figures come from schematic transistors (ASAP7 models, ideal R and C, the stated wire loads), from the two sign-off benches run outside sign-off on main:

| Figures | Command | Commit |
|---|---|---|
| Duty, trim codes, edges, delay, output buffer power | `ECPLL_CORNER=C ECPLL_WIRE=W ECPLL_JOBS=2 build/venv/bin/python benches/duty/duty.py` | b7f0994 |
| Edge spacing and combiner power at tt and ff | `ECPLL_CORNER=C ECPLL_WIRE=W ECPLL_JOBS=1 build/venv/bin/python benches/spacing/spacing.py` | 841bf9c (tt), a7da001 (ff) |
| Edge spacing and combiner power at ss | `ECPLL_JOBS=1 signoff sim signoff/ecpll.toml spacing --corner ss` (runs wire 1 and 2) | 69b67a1 (spacing notes) |

The duty bench feeds the nine taps from ideal 500 MHz phases through bench drivers and the ring's tap buffers, with mismatch on every tap buffer, combiner and output-buffer device over seeds 4501 to 4503, and runs the logic's chopped trim search with one comparator decision per code (duty notes). The spacing bench runs the ring and the combiner at 500 MHz with mismatch on the stages, taps and combiner over seeds 2601 to 2605, untrimmed (spacing notes). The spacing rows are judged at ss only. The tt and ff figures are design runs for this comparison. The clean-clone sign-off run of 3d26f4d gave the same duty figures at every corner and wire load, and the same spacing at ss (3.94 and 3.91 ps), to the digits printed here.

## Duty cycle

Duty of CLKOUT at 4.5 GHz before trim (code 0, with ideal tap phases) and after the trim search, for each seed, with the applied code and the codes left to the end of the range (31 either way).

| Corner | wire | Before trim with ideal tap phases, 4501 / 4502 / 4503 | After trim, 4501 / 4502 / 4503 | Applied code | Codes left, least | Worst error after trim |
|---|---|---|---|---|---|---|
| tt | 1 | 48.31 / 48.79 / 50.05 % | 49.70 / 49.52 / 49.34 % | +4 / +2 / −2 | 27 | 0.66 % |
| tt | 2 | 48.63 / 49.16 / 50.47 % | 49.68 / 49.52 / 49.41 % | +3 / +1 / −3 | 28 | 0.59 % |
| ss | 1 | 45.38 / 46.13 / 47.90 % | 49.59 / 49.46 / 49.39 % | +12 / +9 / +4 | 19 | 0.61 % |
| ss | 2 | 45.77 / 46.54 / 48.40 % | 49.63 / 49.51 / 49.15 % | +11 / +8 / +2 | 20 | 0.85 % |
| ff | 1 | 50.03 / 50.40 / 51.31 % | 49.66 / 49.65 / 49.54 % | −1 / −2 / −5 | 26 | 0.46 % |
| ff | 2 | 50.19 / 50.58 / 51.48 % | 49.47 / 49.45 / 49.73 % | −2 / −3 / −5 | 26 | 0.55 % |

Doubling the wire loads moves the untrimmed duty by +0.2 to +0.5 % and the applied code by at most two steps, and it leaves at least 19 of the 31 codes unused at every corner. The error after trim stays under the specification's 2 % and under the 1 % stretch figure at both loads. It is set mostly by the detector's own balance point, which sits at 49.5 to 49.7 % of duty (detector_error_pct −0.31 to −0.50 %), and by the step of about 0.35 %. No search saturated, so TRIM_FAIL stays clear in every run.

The slow corner needs the most trim, because the combiner's output (CKC) runs at 46.5 to 47.2 % there against 50.1 to 50.6 % at tt and 52.3 to 52.6 % at ff. The design-run trim tables of the corrector give −10.6 to +11.3 % of range at every corner and both loads (output buffer notes), so about 4 % of untrimmed error at ss leaves about 6 % of range.

## Edges, delay and power

| Corner | wire | CLKOUT rise / fall, 20 to 80 % | CKC to CLKOUT | Output buffer power | Combiner power (duty bench) |
|---|---|---|---|---|---|
| tt | 1 | 13.1 / 13.9 ps | 82.0 ps | 182 µW | 55.1 µW |
| tt | 2 | 13.5 / 14.3 ps | 84.8 ps | 189 µW | 58.3 µW |
| ss | 1 | 21.1 / 21.1 ps | 104.4 ps | 173 µW | 49.0 µW |
| ss | 2 | 21.8 / 21.8 ps | 108.3 ps | 180 µW | 52.4 µW |
| ff | 1 | 8.6 / 9.4 ps | 67.1 ps | 197 µW | 68.4 µW |
| ff | 2 | 8.8 / 9.7 ps | 69.5 ps | 205 µW | 71.8 µW |

The edges stay inside the plan's 25 ps at every corner, with 3.2 ps to spare at ss and wire 2. The doubled wires add 2.4 to 3.9 ps of delay from CKC to CLKOUT 4 % to the output buffer's power and 5 to 7 % to the combiner's. The output buffer's power includes its 50 fF load. The delay matters only as a fixed offset of the core clock against the ring, which no row constrains.

## Edge spacing

Largest deviation of successive combined rising edges (CKC) from a ninth of each seed's ring period, untrimmed, at 500 MHz, worst of five seeds (seed 2604 at every corner).

| Corner | wire 1 | wire 2 | Combiner power, wire 1 / 2 (spacing bench) |
|---|---|---|---|
| tt | 4.86 ps | 4.95 ps | 55.5 / 58.8 µW |
| ss | 3.94 ps | 3.91 ps | 49.0 / 52.4 µW |
| ff | 5.68 ps | 5.66 ps | 68.4 / 71.5 µW |

Doubling the wire loads moves the spacing by less than 0.1 ps at every corner, because every tap sees the same added load. The spacing row at ss has 2.06 ps of margin at both loads. At ff, where the specification sets no spacing row, the same seeds give 5.68 ps, close to the 6 ps that the slow corner is held to. One seed of five sets that figure, and why the spread is larger at ff than at ss was not studied.

## What was not run

The duty bench leaves the ring's own difference of rising and falling stage delays out of the duty, because its taps come from ideal phases (duty notes). The spacing runs at tt and ff are single design runs. No run combines doubled wire loads with the crossings of temperature and supply.
