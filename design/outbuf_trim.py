#!/usr/bin/env python3
"""Trim table of the output buffer at one corner: python3 design/outbuf_trim.py [--corner tt] [--codes -31:31]"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import devmeasure  # noqa: E402
import spice  # noqa: E402

MeasureError = devmeasure.MeasureError
DECK = Path(__import__("os").environ.get("TRIM_DECK", str(Path(__file__).resolve().parent / "outbuf_trim.sp")))


def code_bits(code):
    """TRIM0..TRIM5 of a signed code: TRIM5 = 1 lengthens the high time, the magnitude is plain binary."""
    if not -31 <= code <= 31 or int(code) != code:
        raise ValueError(f"trim code {code} outside -31..31")
    magnitude = abs(int(code))
    bits = {f"T{k}": (magnitude >> k) & 1 for k in range(5)}
    bits["T5"] = int(code > 0)
    return bits


def parse_codes(text):
    """'-31:31' or '-1,0,1' into a sorted list of codes."""
    codes = set()
    for part in text.split(","):
        if ":" in part:
            low, high = (int(x) for x in part.split(":"))
            codes.update(range(low, high + 1))
        else:
            codes.add(int(part))
    for code in codes:
        code_bits(code)
    return sorted(codes)


def summary(table):
    """Range each way from code 0, the largest step between adjacent codes and whether duty rises with the code.

    table maps code to CLKOUT duty in percent; code 0 and at least one other code must be there."""
    if 0 not in table:
        raise MeasureError("the trim table has no code 0")
    codes = sorted(table)
    duties = np.array([table[c] for c in codes], dtype=float)
    if codes[0] == codes[-1] or not np.all(np.isfinite(duties)):
        raise MeasureError("the trim table needs finite duties at two or more codes")
    untrimmed = table[0]
    figures = dict(untrimmed_pct=untrimmed, range_neg_pct=duties[0] - untrimmed, range_pos_pct=duties[-1] - untrimmed,
                   lowest_pct=duties[0], highest_pct=duties[-1])
    adjacent = [(a, b) for a, b in zip(codes[:-1], codes[1:]) if b == a + 1]
    if adjacent:
        steps = np.array([table[b] - table[a] for a, b in adjacent])
        worst = int(np.argmax(np.abs(steps)))
        figures.update(largest_step_pct=float(steps[worst]), largest_step_from=adjacent[worst][0],
                       smallest_step_pct=float(steps.min()), adjacent_steps=len(adjacent))
    figures["monotonic"] = int(bool(np.all(np.diff(duties) > 0)))
    return figures


def balance(duties, differences):
    """CLKOUT duty at which the detector balances: mean(CLKOUT) - mean(CLKOUTB) crosses zero, interpolated
    linearly between the two runs that bracket the crossing."""
    duties = np.asarray(duties, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if duties.size != differences.size or duties.size < 2 or not np.all(np.isfinite(duties * differences)):
        raise MeasureError("the detector balance needs two or more finite pairs of duty and difference")
    order = np.argsort(duties)
    duties, differences = duties[order], differences[order]
    for k in range(duties.size - 1):
        low, high = differences[k], differences[k + 1]
        if low == 0:
            return float(duties[k])
        if low < 0 < high or high < 0 < low:
            return float(duties[k] + (duties[k + 1] - duties[k]) * low / (low - high))
    if differences[-1] == 0:
        return float(duties[-1])
    raise MeasureError("the detector difference does not change sign over the runs")


def run_code(code, args, corner):
    values = dict(DUTY=args.duty, STEP=args.step, TSTOP=args.tstop, BLOCK=args.block, SOURCE=args.source,
                  **code_bits(code))
    for item in args.set:
        key, value = item.split("=", 1)
        values[key] = value
    folder = Path(args.folder) / f"code{code:+03d}"
    deck = spice.fill(DECK.read_text(), values)
    _, cpu = spice.run(deck, folder, corner)
    data = devmeasure.load(folder / "outbuf_trim.txt", "outbuf_trim", until=args.tstop_s)
    t = data["time"]
    level = corner["vdd"] / 2
    start, stop = devmeasure.last_periods(t, data["clkout"], level, args.periods, t[0], t[-1])
    out = devmeasure.duty(t, data["clkout"], level, start, stop)
    ckc = devmeasure.duty(t, data["ckc"], level, start - 30e-12, stop)
    edges = devmeasure.edge_times(t, data["clkout"], 0.2 * corner["vdd"], 0.8 * corner["vdd"], start, stop)
    power = devmeasure.measure.average_power(t, -data["ivdd"], corner["vdd"], start, stop)
    # the filters' settled difference is that of the averages of their inputs
    difference = devmeasure.mean_value(t, data["clkout"] - data["clkoutb"], start, stop)
    return dict(code=code, duty=out["duty_pct"], ckc=ckc["duty_pct"], rise=edges["rise"].mean() * 1e12,
                fall=edges["fall"].mean() * 1e12, power=power * 1e6, detector=100 * difference / corner["vdd"],
                cpu=cpu)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--codes", default="-31:31")
    parser.add_argument("--duty", default="0.5", help="duty of the source ahead of the bench driver")
    parser.add_argument("--tstop", default="3n")
    parser.add_argument("--step", default="0.5p")
    parser.add_argument("--periods", type=int, default=5)
    parser.add_argument("--source", default="drv", choices=["drv", "comb"],
                        help="CKC from a bench driver (drv) or from the combiner fed by nine tap drivers (comb)")
    parser.add_argument("--block", default="blocks/outbuf.sp")
    parser.add_argument("--cells", default="outbuf_*")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--folder", help="parent of the run folders (default build/runs/outbuf-trim-CORNER-wireW)")
    args = parser.parse_args()
    args.tstop_s = devmeasure.number(args.tstop)
    if args.source == "comb" and "combiner_" not in args.cells:
        args.cells += ",combiner_*"
    args.source = Path(__file__).resolve().parent / f"outbuf_src_{args.source}.sp"
    args.folder = args.folder or spice.ROOT / "build" / "runs" / f"outbuf-trim-{args.corner}-wire{args.wire:g}"
    os.environ["ECPLL_CORNER"] = args.corner
    os.environ["ECPLL_WIRE"] = str(args.wire)
    os.environ["ECPLL_CELLS"] = args.cells
    corner = spice.corner_from_env("outbuf-trim")
    codes = parse_codes(args.codes)
    jobs = max(1, int(os.environ.get("ECPLL_JOBS", "2")))

    # every code runs, and a failed one is listed and fails the table
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {code: pool.submit(run_code, code, args, corner) for code in codes}
    results, failed = [], []
    for code, future in futures.items():
        try:
            results.append(future.result())
        except (spice.SimError, MeasureError) as exc:
            failed.append(code)
            print(f"outbuf_trim: code {code:+d}: {exc}", file=sys.stderr)

    for r in results:
        print(f"code {r['code']:+3d}: duty {r['duty']:.3f} %  ckc {r['ckc']:.3f} %  rise {r['rise']:.1f} ps  "
              f"fall {r['fall']:.1f} ps  power {r['power']:.1f} uW  detector {r['detector']:+.3f} % of VDD  "
              f"cpu {r['cpu']:.1f} s")
    if not results:
        return 1
    try:
        figures = summary({r["code"]: r["duty"] for r in results})
    except MeasureError as exc:
        print(f"outbuf_trim: {exc}", file=sys.stderr)
        return 1
    try:
        figures["detector_balance_pct"] = balance([r["duty"] for r in results], [r["detector"] for r in results])
    except MeasureError as exc:
        print(f"outbuf_trim: detector balance not found: {exc}")
    figures["rise_worst_ps"] = max(r["rise"] for r in results)
    figures["fall_worst_ps"] = max(r["fall"] for r in results)
    figures["cpu_s"] = sum(r["cpu"] for r in results)
    figures["failed_codes"] = len(failed)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
