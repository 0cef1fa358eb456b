#!/usr/bin/env python3
"""Ring sign-off bench: every band at VCTRL 0.20, 0.35 and 0.50 V, figures as name = value on stdout."""

import csv
import multiprocessing
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODES = range(32)
LEVELS = (bands.VLOW, bands.VMID, bands.VHIGH)
TARGETS = {"2g7": (300e6, 3), "3g6": (400e6, 4), "4g5": (500e6, 5)}
# Largest step. At ff the faster edges abort a run on "timestep too small" at 2 ps.
STEP = {"ff": "1p"}

# ASAP7 runs can stop with "timestep too small" at a source breakpoint. A failed band is run once
# more with its levels held 10 ps longer, which moves the breakpoints off the ring edges.
RETRY_SHIFT = 10e-12

# Expected frequency at VCTRL 0.20 V and tt is F_CODE0 / (1 + SPREAD * code / 31), scaled by corner.
# Each level is held for the bias to settle plus two periods at MARGIN times the expected period,
# so one whole period always falls after the settling time.
F_CODE0 = 780e6
SPREAD = 2.9
CORNER_SPEED = {"tt": 1.0, "ss": 0.65, "ff": 1.15}
SETTLE = 1.5e-9
MARGIN = 1.3


def log(text):
    print(text, file=sys.stderr, flush=True)


def hold_time(code, corner_name):
    expected = F_CODE0 / (1 + SPREAD * code / 31) * CORNER_SPEED.get(corner_name, 0.6)
    return SETTLE + 2 * MARGIN / expected


def run_band(job, shift=0.0):
    code, corner, folder = job
    hold = hold_time(code, corner["name"]) + shift
    values = {f"B{k}": (code >> k) & 1 for k in range(5)}
    values.update(V1=LEVELS[0], V2=LEVELS[1], V3=LEVELS[2], T1=f"{hold:.4e}", T2=f"{2 * hold:.4e}",
                  TSTOP=f"{3 * hold:.4e}", STEP=STEP.get(corner["name"], "2p"))
    deck = spice.fill((spice.ROOT / "benches" / "ring_osc.sp").read_text(), values)
    _, cpu = spice.run(deck, folder, corner)

    data = measure.read_wrdata(folder / "ring_osc.txt", ["t0", "ckdiv", "idd", "vctrl"])
    t, tap = data["time"], data["t0"]

    # ngspice echoes the end marker after an aborted transient too
    if t[-1] < 0.999 * 3 * hold:
        raise spice.SimError(f"band {code}: run stopped at {t[-1]:.3e} s")

    freqs = []
    for k in range(3):
        inside = (t >= k * hold + SETTLE) & (t <= (k + 1) * hold)
        freqs.append(measure.frequency(t[inside], tap[inside], corner["vdd"] / 2, periods=1))
    return code, freqs, cpu


def main():
    # the bands yield to the loop bench's long transistor runs when both run at once
    os.nice(5)
    corner = spice.corner_from_env("ring")
    work = Path(corner["folder"])
    work.mkdir(parents=True, exist_ok=True)
    workers = int(os.environ.get("ECPLL_JOBS", os.cpu_count() or 1))
    jobs = [(code, corner, work / f"band{code:02d}") for code in CODES]

    table = {}
    cpu_total = 0.0
    failed = False
    with multiprocessing.Pool(workers) as pool:
        for result in pool.imap_unordered(run_band_safe, jobs):
            if isinstance(result, str):
                log(result)
                failed = True
                continue
            code, freqs, cpu = result
            table[code] = freqs
            cpu_total += cpu
            log(f"band {code:2d}: " + "  ".join(f"{f / 1e6:7.1f}" for f in freqs) + f" MHz  {cpu:.0f} s")
    if failed:
        return 1

    f020, f035, f050 = (np.array([table[code][k] for code in CODES]) for k in range(3))
    with open(work / "ring_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f020_hz", "f035_hz", "f050_hz"])
        for code in CODES:
            writer.writerow([code] + [f"{f:.6e}" for f in table[code]])

    figures = {}
    try:
        for name, (target, _) in TARGETS.items():
            figures[f"cover_{name}_pct"] = bands.cover_pct(f020, f035, f050, target)
        figures["overlap_pct"] = bands.overlap_pct(f020, f035, f050)
        for name, (target, ratio) in TARGETS.items():
            figures[f"reach_{name}_pct"] = bands.reach_pct(f020, f035, f050, target, ratio)
        code, vlock, kvco, kvco_per_f = bands.lock_point(f020, f035, f050, TARGETS["4g5"][0])
        log(f"500 MHz locks in band {code} at VCTRL {vlock:.3f} V")
        figures["kvco_mhz_per_v"] = kvco / 1e6
        figures["kvco_per_v"] = kvco_per_f
    except bands.BandError as exc:
        log(f"band figures: {exc}")
        return 1
    figures["fmin_mhz"] = float(np.min(f020)) / 1e6
    figures["fmax_mhz"] = float(np.max(f050)) / 1e6
    figures["cpu_s"] = cpu_total

    for name, value in figures.items():
        if not np.isfinite(value):
            log(f"{name} is not finite")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def run_band_safe(job):
    """Run one band and report a failure as text, so one bad band does not hide the others."""
    try:
        return run_band(job)
    except spice.SimError as exc:
        log(f"band {job[0]} run again: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_band(job, RETRY_SHIFT)
    except (spice.SimError, measure.MeasureError) as exc:
        return f"band {job[0]} failed: {exc}"


if __name__ == "__main__":
    sys.exit(main())
