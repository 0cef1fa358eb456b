#!/usr/bin/env python3
"""The loop bench's drift removal against a transistor run without the step, from the same preset.

  ECPLL_CORNER=tt build/venv/bin/python design/loop_drift.py            run the no-step deck, then compare
  ECPLL_CORNER=tt build/venv/bin/python design/loop_drift.py --report   compare the runs already there

The stepped run and the preset are those of the loop bench's last run at the corner
(build/runs/loop-CORNER). The run without the step has the same deck, preset and length, so the
difference of the two runs is the step response as the former two-run bench took it.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

NAMES = ["ref", "fb", "ckr", "vctrl", "clkout", "idda", "iddr", "iddd", "iddc", "iddo"]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--preset", help="preset.json of the loop bench (default: its run folder)")
    args = parser.parse_args()

    corner = spice.corner_from_env("loop")
    bench = Path(corner["folder"])
    preset = json.loads(Path(args.preset or bench / "preset.json").read_text())
    folder = spice.ROOT / "build" / "runs" / f"loop_drift-{corner['name']}" / "nostep"
    vdd = corner["vdd"]

    if not args.report:
        values = loop.ten_values(preset["band"], preset["icp"], preset["vlock"], preset["first_edge"],
                                 False, vdd, corner["name"])
        _, cpu = loop.run_deck("loop_ten.sp", values, folder, corner, loop.retry_step(corner))
        print(f"cpu_nostep_s = {cpu:.1f}")

    stepped = measure.read_wrdata(bench / loop.TEN_RUN / "ten.txt", NAMES)
    free = measure.read_wrdata(folder / "ten.txt", NAMES)
    rspread, cspread = loop.corner_spread(corner)
    response = loop.model_response(preset, rspread, cspread)
    figures, removal, dv, fb_shift = loop.ten_cycle_figures(stepped, vdd, preset,
                                                            loop.drift_shapes(preset, rspread, cspread),
                                                            response)

    # the same figures from the difference of the two runs
    ref, ref_free = loop.edges(stepped, "ref", vdd), loop.edges(free, "ref", vdd)
    shared = min(ref.size, ref_free.size)
    errors_free = measure.detector_errors(ref_free[:shared], loop.edges(free, "fb", vdd))
    difference = removal["errors"][:shared] - errors_free
    drift_error = removal["drift"][:shared] - errors_free
    first = loop.STEP_CYCLE
    times, measured = measure.step_response_at_edges(ref[first:shared], difference[first:], loop.TEN_WINDOW)
    step_start = ref[first]
    keep = stepped["time"] >= step_start
    t = stepped["time"][keep]
    dv_two = np.trapezoid(stepped["vctrl"][keep] - np.interp(t, free["time"], free["vctrl"]), t) / (t[-1] - t[0])

    # simpler extrapolations of the same four errors, for comparison
    k = np.arange(shared)
    before = errors_free[:first + 1]
    linear = np.polyval(np.polyfit(k[:first + 1], before, 1), k) - errors_free
    held = before[-1] - errors_free

    rows = [
        ("drift removal error, largest over the step's edge and the ten after it (ps)",
         np.max(np.abs(drift_error[first:])) * 1e12),
        ("drift removal error at each edge from the step's (ps)", np.round(drift_error[first:] * 1e12, 2)),
        ("detector error of the run without the step at each edge (ps)", np.round(errors_free * 1e12, 2)),
        ("its change over the ten cycles after the step's edge (ps)", np.ptp(errors_free[first:]) * 1e12),
        ("error of a straight line through the errors before the step, largest (ps)",
         np.max(np.abs(linear[first:])) * 1e12),
        ("error of the last error before the step held, largest (ps)", np.max(np.abs(held[first:])) * 1e12),
        ("model_error_ten_pct, one run with its drift removed", figures["model_error_ten_pct"]),
        ("model_error_ten_pct, stepped run less the run without the step",
         loop.model_deviation(times, measured, response)),
        ("mean VCTRL difference (mV), one run", dv * 1e3),
        ("mean VCTRL difference (mV), two runs", dv_two * 1e3),
        ("last FB edge shift (ps), one run", fb_shift * 1e12),
        ("last FB edge shift (ps), two runs", (loop.STEP - difference[-1]) * 1e12),
    ]
    for label, value in rows:
        print(f"{label}: {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as exc:
        print(f"loop_drift failed: {exc}", file=sys.stderr)
        sys.exit(1)
