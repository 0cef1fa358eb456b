#!/usr/bin/env python3
"""Ring sign-off bench: every band at VCTRL 0.20, 0.35 and 0.50 V, then the bands nearest
300, 400 and 500 MHz at 0.24, 0.32, 0.38 and 0.46 V for Kvco/f; figures as name = value."""

import csv
import multiprocessing
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODES = range(32)
TARGETS = {"2g7": (300e6, 3), "3g6": (400e6, 4), "4g5": (500e6, 5)}
TAPS = [f"t{k}" for k in range(9)]

# Largest step. At ff a 2 ps limit aborts on "timestep too small".
STEP = {"ff": "1.5p"}

# Each level waits for the ring to settle before its periods count. The first level also
# holds the ring's start from its metastable point (about 2 ns). After a VCTRL step the
# frequency settles with a time constant near 1 ns (VCTRL filter, then VBN, then VBP): 2.5 ns
# leaves about 0.2 % of a 150 mV step, which the band rows can carry, and the Kvco levels,
# 80 mV apart, wait 4 ns for 0.05 %.
BAND_PLAN = dict(levels=(bands.VLOW, bands.VMID, bands.VHIGH), start=5.5e-9, settle=2.5e-9)
KVCO_PLAN = dict(levels=(0.24, 0.32, 0.38, 0.46), start=6.5e-9, settle=4.0e-9)
KVCO_POINTS = {"lo": (0, 1), "hi": (2, 3)}
RAMP = 0.2e-9

# Expected frequency of a code at VMID is F_CODE0 / (1 + SPREAD * code / 31). A level holds
# WHOLE expected periods after its settling time, enough for one whole period of some tap
# even if the ring runs MARGIN times slower than expected.
F_CODE0 = {"tt": 660e6, "ss": 540e6, "ff": 830e6}
SPREAD = 2.15
WHOLE = 1.25
MARGIN = 1.3

# A band that stops on a time-step error, or shows no whole period, is run once more with
# longer levels, which also moves the source breakpoints off the ring edges, and with a
# smaller shunt on every node, which has rescued operating points at -40 C.
RETRY_STRETCH = 1.6
RSHUNT = ("1e9", "1e8")


def log(text):
    print(text, file=sys.stderr, flush=True)


def expected_frequency(code, corner_name):
    return F_CODE0.get(corner_name, min(F_CODE0.values())) / (1 + SPREAD * code / 31)


def level_windows(plan, code, corner_name, stretch=1.0):
    """(start, settled, stop) of each level, and the VCTRL source's PWL points."""
    hold = stretch * MARGIN * WHOLE / expected_frequency(code, corner_name)
    windows, points = [], []
    t = 0.0
    for k, level in enumerate(plan["levels"]):
        settle = plan["start"] if k == 0 else plan["settle"]
        stop = t + settle + hold
        windows.append((t, t + settle, stop))
        if k == 0:
            points.append((0.0, level))
        else:
            points.append((t + RAMP, level))
        points.append((stop, level))
        t = stop
    return windows, points


def run_levels(job, stretch=1.0, rshunt=RSHUNT[0]):
    code, plan, corner, folder = job
    windows, points = level_windows(plan, code, corner["name"], stretch)
    values = {f"B{k}": (code >> k) & 1 for k in range(5)}
    values.update(VCTRL_PWL=" ".join(f"{t:.4e} {v}" for t, v in points),
                  TSTOP=f"{windows[-1][2]:.4e}", STEP=STEP.get(corner["name"], "2p"), RSHUNT=rshunt)
    deck = spice.fill((spice.ROOT / "benches" / "ring_osc.sp").read_text(), values)
    spice.run(deck, folder, corner)

    data = measure.read_wrdata(folder / "ring_osc.txt", TAPS + ["idd", "vctrl"])
    t = data["time"]
    # ngspice echoes the end marker after an aborted transient too
    if t[-1] < 0.999 * windows[-1][2]:
        raise spice.SimError(f"band {code}: run stopped at {t[-1]:.3e} s")
    taps = [data[name] for name in TAPS]
    idd = data["idd"]

    freqs, powers = [], []
    for _, settled, stop in windows:
        freqs.append(bands.tap_frequency(t, taps, corner["vdd"] / 2, settled, stop))
        # i(vdd) is positive into the source, so the ring draws -i(vdd)
        powers.append(measure.average_power(t, -idd, corner["vdd"], settled, min(stop, t[-1])))
    return code, freqs, powers


def run_safe(job):
    """Run one band and report a failure as text, so one bad band does not hide the others."""
    try:
        return run_levels(job)
    except (spice.SimError, bands.BandError) as exc:
        log(f"band {job[0]} run again: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_levels(job, RETRY_STRETCH, RSHUNT[1])
    except (spice.SimError, bands.BandError, measure.MeasureError) as exc:
        return f"band {job[0]} failed: {exc}"


def pool_size():
    # Sign-off starts all three corners of every bench at once on 8 cores.
    if os.environ.get("SIGNOFF_CORNER"):
        return 2
    return max(1, int(os.environ.get("ECPLL_JOBS", "2")))


def run_all(pool, jobs):
    results, failed = {}, False
    for result in pool.imap_unordered(run_safe, jobs):
        if isinstance(result, str):
            log(result)
            failed = True
            continue
        code, freqs, powers = result
        results[code] = (freqs, powers)
        log(f"band {code:2d}: " + "  ".join(f"{f / 1e6:7.1f}" for f in freqs) + " MHz")
    return results, failed


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    # the bands yield to the loop bench's long transistor runs when both run at once
    os.nice(5)
    corner = spice.corner_from_env("ring")
    work = Path(corner["folder"])
    work.mkdir(parents=True, exist_ok=True)
    workers = pool_size()
    log(f"ring bench at {corner['name']}, {workers} workers")

    # slowest bands first, so the pool ends evenly
    band_jobs = [(code, BAND_PLAN, corner, work / f"band{code:02d}") for code in reversed(CODES)]
    pool = multiprocessing.Pool(workers)
    try:
        table, failed = run_all(pool, band_jobs)
        if failed:
            return 1
        f020, f035, f050 = (np.array([table[code][0][k] for code in CODES]) for k in range(3))

        picks = {name: bands.nearest_band(f035, target) for name, (target, _) in TARGETS.items()}
        kvco_jobs = [(code, KVCO_PLAN, corner, work / f"kvco{code:02d}")
                     for code in sorted(set(picks.values()), reverse=True)]
        slopes, failed = run_all(pool, kvco_jobs)
        if failed:
            return 1
    finally:
        pool.close()
        pool.join()

    with open(work / "ring_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f020_hz", "f035_hz", "f050_hz", "p035_w"])
        for code in CODES:
            writer.writerow([code] + [f"{f:.6e}" for f in table[code][0]] + [f"{table[code][1][1]:.6e}"])
    with open(work / "ring_kvco.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f{round(v * 100):03d}_hz" for v in KVCO_PLAN["levels"]])
        for code, (freqs, _) in sorted(slopes.items()):
            writer.writerow([code] + [f"{f:.6e}" for f in freqs])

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
        gains = []
        for name, code in picks.items():
            freqs = slopes[code][0]
            figures[f"band_{name}"] = code
            for side, (a, b) in KVCO_POINTS.items():
                levels = KVCO_PLAN["levels"]
                value = bands.kvco_per_f(levels[a], freqs[a], levels[b], freqs[b])
                figures[f"kvco_f_{name}_{side}"] = value
                gains.append(value)
        figures["kvco_f_ratio"] = max(gains) / min(gains)
    except bands.BandError as exc:
        log(f"band figures: {exc}")
        return 1
    figures["power_500_mw"] = table[picks["4g5"]][1][1] * 1e3
    figures["f_500_mhz"] = f035[picks["4g5"]] / 1e6
    figures["fmin_mhz"] = float(np.min(f020)) / 1e6
    figures["fmax_mhz"] = float(np.max(f050)) / 1e6
    figures["cpu_s"] = cpu_seconds()

    for name, value in figures.items():
        if not np.isfinite(value):
            log(f"{name} is not finite")
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
