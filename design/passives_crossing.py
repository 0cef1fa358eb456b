#!/usr/bin/env python3
"""Loop filter passives against the transistors: python3 design/passives_crossing.py CORNER=LOG ...

Each LOG is the stdout of a model bench run at CORNER (tt, ss, ff or a crossing)."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "model"))
import lock  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import pll  # noqa: E402
import spice  # noqa: E402

# R and C1 (with C2, the same kind) at both ends of their spread
RSPREADS = (0.85, 1.15)
CSPREADS = (0.90, 1.10)
# largest relative difference between a rebuilt case's gain and the bench's printed one
GAIN_TOLERANCE = 1e-4


def read_figures(path):
    """The `name = value` lines of a bench log."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise measure.MeasureError(f"cannot read {path}: {exc}") from exc
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError as exc:
            raise measure.MeasureError(f"{path}: {name} = {value} is not a number") from exc
    if not figures:
        raise measure.MeasureError(f"{path} holds no figures")
    return figures


def figure(figures, name, source):
    if name not in figures or not np.isfinite(figures[name]):
        raise measure.MeasureError(f"{source} has no figure {name}")
    return figures[name]


def bench_cases(figures, corner, source="log"):
    """The model bench's loop cases at one corner (VCTRL 0.28 and 0.42 V, Icp at -3 and +3
    sigma, each ratio), rebuilt from its printed figures and checked against its gains."""
    table = spice.corner_table(corner)
    overlap = figure(figures, "reset_pulse_ps", source) * 1e-12
    cases = []
    for name, (ratio, target) in model_bench.TARGETS.items():
        sigma = figure(figures, f"icp_sigma_n{ratio}_pct", source) / 100
        step = figure(figures, f"step_{name}_pct", source)
        gains = []
        for level in model_bench.WINDOW_LEVELS:
            tag = f"{round(level * 100):03d}"
            icp = figure(figures, f"icp_n{ratio}_{tag}_ua", source) * 1e-6
            kvco = figure(figures, f"kvco_per_v_{name}_{tag}", source) * target
            for factor in (1 - model_bench.SPREAD_SIGMAS * sigma, 1 + model_bench.SPREAD_SIGMAS * sigma):
                loop = pll.Loop(icp * factor, kvco, ratio, table["rspread"], table["cspread"])
                gains.append(loop.gain_vs_nominal)
                cases.append(dict(corner=corner, ratio=ratio, level=level, factor=factor, loop=loop,
                                  step_pct=step, overlap=overlap))
        for bound, value in (("min", min(gains)), ("max", max(gains))):
            printed = figure(figures, f"gain_n{ratio}_{bound}", source)
            if abs(value / printed - 1) > GAIN_TOLERANCE:
                raise measure.MeasureError(f"{source}: gain {bound} at N = {ratio} rebuilt as {value:.5f}, "
                                           f"printed {printed:.5f}")
    return cases


def with_passives(loop, rspread, cspread):
    """The loop with R and C1 moved, Icp*R held, because IREF comes from a resistor of R's kind."""
    return pll.Loop(loop.icp_a * loop.rspread / rspread, loop.kvco_hz_per_v, loop.ratio, rspread, cspread,
                    loop.fref_hz)


def crossing_figures(case):
    """Bandwidth, peaking and lock time of one case at each end of R and C1."""
    rows = []
    for rspread in RSPREADS:
        for cspread in CSPREADS:
            loop = with_passives(case["loop"], rspread, cspread)
            total, _ = lock.lock_time(loop, case["step_pct"], model_bench.PERR_WINDOW_S - case["overlap"])
            rows.append(dict(rspread=rspread, cspread=cspread, gain=loop.gain_vs_nominal,
                             bw_mhz=pll.bandwidth_hz(loop) / 1e6, peaking_db=pll.peaking_db(loop),
                             lock_us=total * 1e6))
    return rows


def extremes(cases):
    """The cases of lowest and highest loop gain."""
    if not cases:
        raise measure.MeasureError("no loop cases")
    ordered = sorted(cases, key=lambda c: c["loop"].gain_vs_nominal)
    return ordered[0], ordered[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", metavar="CORNER=LOG")
    args = parser.parse_args(argv)
    try:
        cases = []
        for item in args.runs:
            corner, _, path = item.partition("=")
            if not path:
                raise measure.MeasureError(f"{item!r} is not CORNER=LOG")
            cases += bench_cases(read_figures(path), corner, path)
        low, high = extremes(cases)
        figures = {}
        for label, case in (("low", low), ("high", high)):
            print(f"{label} gain {case['loop'].gain_vs_nominal:.4f}: {case['corner']}, N = {case['ratio']}, "
                  f"VCTRL {case['level']} V, Icp x {case['factor']:.4f}")
            for row in crossing_figures(case):
                tag = f"{label}_r{round(row['rspread'] * 100)}_c{round(row['cspread'] * 100)}"
                figures.update({f"{tag}_bw_mhz": row["bw_mhz"], f"{tag}_peaking_db": row["peaking_db"],
                                f"{tag}_lock_us": row["lock_us"]})
        worst = dict(bw_min_mhz=min(v for k, v in figures.items() if k.endswith("_bw_mhz")),
                     bw_max_mhz=max(v for k, v in figures.items() if k.endswith("_bw_mhz")),
                     peaking_db=max(v for k, v in figures.items() if k.endswith("_peaking_db")),
                     lock_us=max(v for k, v in figures.items() if k.endswith("_lock_us")),
                     gain_min=low["loop"].gain_vs_nominal, gain_max=high["loop"].gain_vs_nominal)
        print("\n".join(measure.figure_lines({**figures, **worst}, ".4f")))
    except (measure.MeasureError, spice.SimError, pll.ModelError, lock.LockError) as exc:
        print(f"passives crossing failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
