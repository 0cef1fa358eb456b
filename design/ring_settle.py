#!/usr/bin/env python3
"""Settling of the ring's frequency after each VCTRL step, from the ring bench's own deck with
long levels (a design run, outside sign-off).

python3 design/ring_settle.py CORNER --ctr 0 --levels 0:12,0.21:12,0.21:6,0.35:6,vdd:6 --hold 30e-9

Each level is VCTRL:BAND, with vdd for the corner's supply; a level that keeps VCTRL and changes
the band shows the wait after a band switch."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "ring"))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

WAITS = (0.5e-9, 1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9, 8e-9, 10e-9, 12e-9)


def period_track(t, taps, level):
    """Start time and frequency of every whole period of every tap, in time order."""
    starts, freqs = [], []
    for tap in taps:
        edges = measure.crossings(t, tap, level, "rise")
        starts.extend(edges[:-1])
        freqs.extend(1 / np.diff(edges))
    order = np.argsort(starts)
    return np.asarray(starts)[order], np.asarray(freqs)[order]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--ctr", type=int, default=ring.CTR_MID)
    parser.add_argument("--levels", default="0:12,0.21:12,0.35:12,0.49:12,vdd:12")
    parser.add_argument("--hold", type=float, default=30e-9, help="length of each level (s)")
    parser.add_argument("--step", default=None, help="largest time step (default the bench's)")
    args = parser.parse_args()

    os.environ["ECPLL_CORNER"] = args.corner
    corner = spice.corner_from_env("ring_settle")
    vdd = corner["vdd"]
    levels, codes = [], []
    for item in args.levels.split(","):
        level, code = item.split(":")
        levels.append(vdd if level == "vdd" else float(level))
        codes.append(int(code))
    stops = [args.hold * (k + 1) for k in range(len(levels))]
    points, code_points = [], []
    for k, (level, code) in enumerate(zip(levels, codes)):
        start = 0.0 if k == 0 else stops[k - 1] + ring.RAMP
        points += [(start, level), (stops[k], level)]
        code_points += [(start, code), (stops[k], code)]
    values = ring.band_sources(code_points, vdd)
    values.update({f"C{k}": (args.ctr >> k) & 1 for k in range(8)})
    values.update(VCTRL_PWL=" ".join(f"{t:.4e} {v}" for t, v in points), TSTOP=f"{stops[-1]:.4e}",
                  VDD="{vdd}", STEP=args.step or ring.step_limit(corner, codes),
                  RSHUNT=ring.RSHUNT[0])
    deck = spice.fill((spice.ROOT / "benches" / "ring" / "ring_osc.sp").read_text(), values)
    folder = spice.ROOT / "build" / "runs" / f"ring_settle-{args.corner}-ctr{args.ctr}"
    _, cpu = spice.run(deck, folder, corner)
    data = measure.read_wrdata(folder / "ring_osc.txt", ring.TAPS + ["idd", "vctrl"])
    t = data["time"]
    if t[-1] < 0.999 * stops[-1]:
        raise SystemExit(f"run stopped at {t[-1]:.3e} s")
    starts, freqs = period_track(t, [data[name] for name in ring.TAPS], vdd / 2)

    print(f"CTR {args.ctr}, {args.corner}, step {values['STEP']}, {cpu:.0f} CPU-s")
    print("level_v  band  f_settled_mhz  " + "  ".join(f"err_{w * 1e9:g}ns_pct" for w in WAITS))
    for k, level in enumerate(levels):
        begin = 0.0 if k == 0 else stops[k - 1]
        inside = (starts >= begin) & (starts + 1 / freqs <= stops[k])
        # settled value: periods that start in the last third of the level
        tail = inside & (starts >= stops[k] - args.hold / 3)
        settled = float(np.mean(freqs[tail]))
        errors = []
        for wait in WAITS:
            # the first whole period of any tap that starts after the wait, as the bench reads it
            after = inside & (starts >= begin + wait)
            errors.append((freqs[after][0] / settled - 1) * 100 if after.any() else float("nan"))
        print(f"{level:7.3f}  {codes[k]:4d}  {settled / 1e6:13.3f}  " + "  ".join(f"{e:+11.4f}" for e in errors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
