#!/usr/bin/env python3
"""One seed of the spacing bench at other step limits, to show that its figures are set by mismatch."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches" / "spacing"))
import edge_spacing  # noqa: E402
import mismatch  # noqa: E402
import spacing  # noqa: E402
import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vctrl", type=float, required=True, help="the bench's vctrl_v at the corner")
    parser.add_argument("--seed", type=int, default=None, help="one of the bench's seeds, none for the nominal run")
    parser.add_argument("--steps", default="3p,1.5p")
    args = parser.parse_args()

    corner = spice.corner_from_env("spacing_step")
    text = corner["netlist"] + "\n" + (ROOT / "blocks" / "ring.sp").read_text() + "\n" + \
        (ROOT / "blocks" / "combiner.sp").read_text()
    alters = ""
    if args.seed is not None:
        found = spacing.mismatch_devices(text)
        alters = mismatch.alters(*mismatch.draw(args.seed, found))
    tstop = spacing.stop_time(spacing.SETTLE_S, spacing.PERIODS, 0.98 * spacing.TARGET_HZ)

    for step in args.steps.split(","):
        spacing.STEP, spacing.DEFAULT_STEP = {}, step
        label = f"step{step}"
        _, data, cpu = spacing.run_job((label, corner, Path(corner["folder"]) / label, args.vctrl, tstop, alters))
        result = spacing.analyse(data, corner["vdd"], spacing.PERIODS)
        node, worst = edge_spacing.worst(result["errors"])
        errors = " ".join(f"{result['errors'][k] * 1e12:+.3f}" for k in edge_spacing.ring_order())
        print(f"{step}: worst {worst * 1e12:+.3f} ps from node {node}, ring {1e-6 / result['period']:.3f} MHz, "
              f"{data['time'].size} points, {cpu:.0f} CPU-s")
        print(f"{step}: errors in ring order (ps): {errors}")
        print(f"{step}: rms {np.sqrt(np.mean(np.square(list(result['errors'].values())))) * 1e12:.3f} ps")


if __name__ == "__main__":
    sys.exit(main())
