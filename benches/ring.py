#!/usr/bin/env python3
"""Ring sign-off bench: every band at VCTRL 0.20, 0.35 and 0.50 V, the bands nearest 300, 400
and 500 MHz at 0.24, 0.32, 0.38 and 0.46 V for Kvco/f, the same at both CTR ends, the CTR DAC's
steps, and the drift of a band found at one temperature and supply extreme to the other."""

import csv
import re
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

# Largest step. At ff, and at the cold extreme, a 2 ps limit aborts on "timestep too small".
# Elsewhere a run whose bands are all expected below SLOW_HZ takes 3 ps: band 20 at tt and ss
# gave the same level frequencies within 0.02 % at 2, 3 and 4 ps, for 18 to 27 % less CPU at 3 ps.
STEP = {"ff": "1.5p"}
SLOW_HZ = 450e6

# Each level waits for the ring to settle before its periods count. The first level also
# holds the ring's start from its metastable point (about 2 ns). After a VCTRL step the
# frequency settles with a time constant near 1.5 ns (VCTRL filter, then VBM, then VBP and
# VBQ): 4.5 ns leaves about 5 % of a 150 mV step (0.2 % of f), which the band rows can carry,
# and the Kvco levels, 80 mV apart, wait 7 ns for about 1 %.
BAND_PLAN = dict(levels=(bands.VLOW, bands.VMID, bands.VHIGH), start=5.5e-9, settle=4.5e-9)
KVCO_PLAN = dict(levels=(0.24, 0.32, 0.38, 0.46), start=6.5e-9, settle=7.0e-9)
KVCO_POINTS = {"lo": (0, 1), "hi": (2, 3)}
RAMP = 0.2e-9

# CTR is held in each run, because its 6.6 us low-pass is far too slow to step in a transient.
# The ends are run for Kvco/f and range, and the DAC's steps come from a DC sweep of the bias
# alone, turned into frequency by the ring's own response to its current between the ends.
CTR_MID = 128
CTR_ENDS = (0, 255)
ENDS_LEVELS = (bands.VMID,) + KVCO_PLAN["levels"]

# Temperature and supply extremes for the drift rows, at the corner's process and passives
EXTREMES = {"cold": (-40.0, 0.735), "hot": (125.0, 0.665)}
DRIFT_SETTLE = dict(start=5.5e-9, settle=2.5e-9)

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

# The operating point at -40 C converges from one guess of the bias lines at ff and ss and
# only from another at tt, so the last retry swaps the deck's guess for the second one.
BIAS_GUESS = (".nodeset v(bref)=0.3 v(iring)=0.32 v(xring.xbias.vbm)=0.39 v(xring.vbn)=0.38 "
              "v(xring.vbp)=0.30 v(xring.xbias.xvi.net1)=0.32",
              ".nodeset v(bref)=0.3 v(iring)=0.33 v(xring.xbias.vbm)=0.40 v(xring.vbn)=0.37 "
              "v(xring.vbp)=0.32 v(xring.xbias.xvi.net1)=0.33")


def log(text):
    print(text, file=sys.stderr, flush=True)


def expected_frequency(code, corner_name):
    return F_CODE0.get(corner_name, min(F_CODE0.values())) / (1 + SPREAD * code / 31)


def level_codes(plan, code):
    """Band code of each level: the plan's own list, else the job's code throughout."""
    codes = plan.get("codes", [code] * len(plan["levels"]))
    if len(codes) != len(plan["levels"]):
        raise bands.BandError("a plan needs one band code a level")
    return list(codes)


def level_windows(plan, code, corner_name, stretch=1.0):
    """(start, settled, stop) of each level, and the PWL points of VCTRL and of the band code."""
    windows, points, code_points = [], [], []
    t = 0.0
    for k, (level, level_code) in enumerate(zip(plan["levels"], level_codes(plan, code))):
        hold = stretch * MARGIN * WHOLE / expected_frequency(level_code, corner_name)
        settle = plan["start"] if k == 0 else plan["settle"]
        stop = t + settle + hold
        windows.append((t, t + settle, stop))
        start = 0.0 if k == 0 else t + RAMP
        points += [(start, level), (stop, level)]
        code_points += [(start, level_code), (stop, level_code)]
        t = stop
    return windows, points, code_points


def band_sources(code_points, vdd):
    """Values of the five band-bit sources: a constant, or a PWL when the code changes."""
    values = {}
    for k in range(5):
        bits = [(t, (c >> k) & 1) for t, c in code_points]
        if len({b for _, b in bits}) == 1:
            values[f"B{k}"] = f"{{{bits[0][1]}*vdd}}"
            continue
        # the bits move with VCTRL, in the same ramp
        values[f"B{k}"] = "pwl(" + " ".join(f"{t:.4e} {b * vdd:.4f}" for t, b in bits) + ")"
    return values


def step_limit(corner, codes=()):
    """Largest time step of a run at the corner through the given band codes."""
    # the cold extreme aborts with the same step limit as ff
    if corner.get("temp") is not None and corner["temp"] < 0:
        return STEP["ff"]
    if corner["name"] in STEP:
        return STEP[corner["name"]]
    if codes and max(expected_frequency(code, corner["name"]) for code in codes) < SLOW_HZ:
        return "3p"
    return "2p"


def run_levels(job, stretch=1.0, rshunt=RSHUNT[0], guess=0):
    code, plan, corner, folder = job
    windows, points, code_points = level_windows(plan, code, corner["name"], stretch)
    values = band_sources(code_points, corner["vdd"])
    ctr = plan.get("ctr", CTR_MID)
    values.update({f"C{k}": (ctr >> k) & 1 for k in range(8)})
    values.update(VCTRL_PWL=" ".join(f"{t:.4e} {v}" for t, v in points),
                  TSTOP=f"{windows[-1][2]:.4e}", STEP=step_limit(corner, level_codes(plan, code)),
                  RSHUNT=rshunt)
    deck = spice.fill((spice.ROOT / "benches" / "ring_osc.sp").read_text(), values)
    if BIAS_GUESS[0] not in deck:
        raise spice.SimError("ring_osc.sp no longer holds the first bias guess")
    spice.run(deck.replace(BIAS_GUESS[0], BIAS_GUESS[guess]), folder, corner)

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
    """Run one job and report a failure as text, so one bad band does not hide the others."""
    try:
        return run_levels(job)
    except (spice.SimError, bands.BandError) as exc:
        log(f"band {job[0]} run again: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_levels(job, RETRY_STRETCH, RSHUNT[1])
    except (spice.SimError, bands.BandError) as exc:
        log(f"band {job[0]} run with the second bias guess: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_levels(job, RETRY_STRETCH, RSHUNT[1], guess=1)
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
        log(f"band {code}: " + "  ".join(f"{f / 1e6:7.1f}" for f in freqs) + " MHz")
    return results, failed


def at_extreme(corner, name):
    """The corner with its temperature and supply moved to one extreme."""
    temp, vdd = EXTREMES[name]
    header, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", corner["header"], flags=re.M | re.I)
    header, found = re.subn(r"(^\.param\b.*?\bvdd\s*=\s*)[-+0-9.eE]+", rf"\g<1>{vdd}", header,
                            flags=re.M | re.I)
    if count != 1 or found != 1:
        raise spice.SimError("the corner header must hold one .temp and one vdd parameter")
    return dict(corner, header=header, vdd=vdd, temp=temp)


def ends_job(picks, ctr, corner, folder):
    """One run at a CTR end: each picked band at VMID and the four Kvco levels."""
    codes = [code for code in picks for _ in ENDS_LEVELS]
    plan = dict(KVCO_PLAN, levels=ENDS_LEVELS * len(picks), codes=codes, ctr=ctr)
    return f"ctr{ctr}", plan, corner, folder


def vmid_job(label, codes, ctr, corner, folder):
    """One run at VMID stepping through band codes, CTR held."""
    plan = dict(DRIFT_SETTLE, levels=(bands.VMID,) * len(codes), codes=list(codes), ctr=ctr)
    return label, plan, corner, folder


def dac_sweep(job):
    """Stage currents of one NMOS and one PMOS starve device at every CTR code (DC, bias alone)."""
    corner, folder = job
    values = dict(VCTRL=bands.VMID)
    deck = spice.fill((spice.ROOT / "benches" / "ring_ctr.sp").read_text(), values)
    try:
        spice.run(deck, folder, corner)
        data = measure.read_wrdata(folder / "ring_ctr.txt", ["in", "ip"])
    except (spice.SimError, measure.MeasureError) as exc:
        return f"CTR sweep failed: {exc}"
    # geometric mean of the two starve currents; the sources read negative into the devices
    return np.sqrt(np.abs(data["in"]) * np.abs(data["ip"]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_one(job):
    return job[0], (dac_sweep(job[1]) if job[0] == "dac" else run_safe(job[1]))


def run_mixed(pool, jobs):
    """Level runs and the DAC sweep in one pool; a failure comes back as text."""
    results, failed = {}, False
    for label, result in pool.imap_unordered(run_one, jobs):
        if isinstance(result, str):
            log(result)
            failed = True
        elif label == "dac":
            results[label] = result
            log(f"CTR sweep: {result[0] * 1e3:.3f} to {result[-1] * 1e3:.3f} mA a starve device")
        else:
            results[label] = result[1:]
            log(f"{label}: " + "  ".join(f"{f / 1e6:7.1f}" for f in result[1]) + " MHz")
    return results, failed


def pick_at(freqs, codes, targets):
    """Nearest code to each target from one run that stepped through codes."""
    return {name: bands.nearest_code(codes, freqs, target) for name, (target, _) in targets.items()}


def main():
    # the bands yield to the loop bench's long transistor runs when both run at once
    os.nice(5)
    corner = spice.corner_from_env("ring")
    work = Path(corner["folder"])
    work.mkdir(parents=True, exist_ok=True)
    workers = pool_size()
    log(f"ring bench at {corner['name']}, {workers} workers")
    try:
        extremes = {name: at_extreme(corner, name) for name in EXTREMES}
    except spice.SimError as exc:
        log(str(exc))
        return 1

    # slowest bands first, so the pool ends evenly
    band_jobs = [(code, BAND_PLAN, corner, work / f"band{code:02d}") for code in reversed(CODES)]
    pool = multiprocessing.Pool(workers)
    try:
        table, failed = run_all(pool, band_jobs)
        if failed:
            return 1
        f020, f035, f050 = (np.array([table[code][0][k] for code in CODES]) for k in range(3))
        picks = {name: bands.nearest_band(f035, target) for name, (target, _) in TARGETS.items()}
        chosen = sorted(set(picks.values()), reverse=True)

        # Kvco/f at mid-scale and at both CTR ends, the DAC sweep, and the picks at each extreme
        jobs = [(f"kvco{code:02d}", (code, KVCO_PLAN, corner, work / f"kvco{code:02d}")) for code in chosen]
        jobs += [(f"ctr{ctr}", ends_job(chosen, ctr, corner, work / f"ctr{ctr}")) for ctr in CTR_ENDS]
        jobs += [("dac", (corner, work / "dac"))]
        jobs += [(f"{name}_picks", vmid_job(f"{name}_picks", chosen, CTR_MID, extremes[name], work / f"{name}_picks"))
                 for name in EXTREMES]
        second, failed = run_mixed(pool, jobs)
        if failed:
            return 1

        # the band a search would find at each extreme: the nearest of the band predicted from
        # the drift of the picked bands and its two neighbours
        found = {}
        near_jobs = []
        for name in EXTREMES:
            drift = np.array(second[f"{name}_picks"][0]) / f035[chosen]
            scale = np.interp(np.arange(len(CODES)), chosen[::-1], drift[::-1])
            candidates = set()
            for target, _ in TARGETS.values():
                guess = bands.nearest_band(f035 * scale, target)
                candidates |= {c for c in (guess - 1, guess, guess + 1) if 0 <= c < len(CODES)}
            codes = sorted(candidates, reverse=True)
            label = f"{name}_search"
            near_jobs.append((label, vmid_job(label, codes, CTR_MID, extremes[name], work / label)))
            found[name] = codes
        third, failed = run_mixed(pool, near_jobs)
        if failed:
            return 1
        for name in EXTREMES:
            found[name] = pick_at(third[f"{name}_search"][0], found[name], TARGETS)
            log(f"bands found at the {name} extreme: {found[name]}")

        # each found band at the other extreme with CTR at both ends
        other = {"cold": "hot", "hot": "cold"}
        end_jobs = []
        for name, picked in found.items():
            codes = [picked[target] for target in TARGETS]
            for ctr in CTR_ENDS:
                label = f"{name}_to_{other[name]}_ctr{ctr}"
                end_jobs.append((label, vmid_job(label, codes, ctr, extremes[other[name]], work / label)))
        fourth, failed = run_mixed(pool, end_jobs)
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
        writer.writerow(["ctr", "code"] + [f"f{round(v * 100):03d}_hz" for v in ENDS_LEVELS])
        for code in chosen:
            freqs = second[f"kvco{code:02d}"][0]
            writer.writerow([CTR_MID, code, f"{f035[code]:.6e}"] + [f"{f:.6e}" for f in freqs])
        for ctr in CTR_ENDS:
            freqs = second[f"ctr{ctr}"][0]
            for k, code in enumerate(chosen):
                part = freqs[k * len(ENDS_LEVELS):(k + 1) * len(ENDS_LEVELS)]
                writer.writerow([ctr, code] + [f"{f:.6e}" for f in part])
    np.savetxt(work / "ring_ctr.csv", np.column_stack([np.arange(256), second["dac"]]),
               fmt=["%d", "%.6e"], delimiter=",", header="ctr,starve_current_a", comments="")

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

        # Kvco/f at mid-scale (KVCO_PLAN levels) and at both ends (ENDS_LEVELS, VMID first)
        gains = []
        levels = KVCO_PLAN["levels"]
        for name, code in picks.items():
            figures[f"band_{name}"] = code
            k = chosen.index(code)
            runs = {"": second[f"kvco{code:02d}"][0]}
            for ctr in CTR_ENDS:
                runs[f"_ctr{ctr}"] = second[f"ctr{ctr}"][0][k * len(ENDS_LEVELS) + 1:(k + 1) * len(ENDS_LEVELS)]
            for suffix, freqs in runs.items():
                for side, (a, b) in KVCO_POINTS.items():
                    value = bands.kvco_per_f(levels[a], freqs[a], levels[b], freqs[b])
                    figures[f"kvco_f_{name}_{side}{suffix}"] = value
                    gains.append(value)
        figures["kvco_f_ratio"] = max(gains) / min(gains)
        figures["kvco_f_min"] = min(gains)

        # CTR range at VMID, the worst of the three picked bands each way
        lows, highs, responses = [], [], []
        current = second["dac"]
        for k, code in enumerate(chosen):
            f_low = second["ctr0"][0][k * len(ENDS_LEVELS)]
            f_high = second["ctr255"][0][k * len(ENDS_LEVELS)]
            lows.append(bands.ctr_range_pct(f_low, f035[code]))
            highs.append(bands.ctr_range_pct(f_high, f035[code]))
            responses.append(bands.ctr_response(f_low, f_high, current[0], current[-1]))
        figures["ctr_range_lo_pct"] = max(lows)
        figures["ctr_range_hi_pct"] = min(highs)
        figures["ctr_response"] = max(responses)
        figures["ctr_step_pct"], figures["ctr_step_min_pct"] = bands.ctr_steps_pct(current, max(responses))

        # drift: worst of the two directions for each target
        for target_name, (target, _) in TARGETS.items():
            margins = []
            for name, picked in found.items():
                k = list(TARGETS).index(target_name)
                runs = [fourth[f"{name}_to_{other[name]}_ctr{ctr}"][0][k] for ctr in CTR_ENDS]
                margins.append(bands.drift_margin_pct(runs[0], runs[1], target))
                log(f"drift {target_name}, band {picked[target_name]} from the {name} extreme: "
                    f"{runs[0] / 1e6:.1f} to {runs[1] / 1e6:.1f} MHz over CTR at the other")
            figures[f"drift_{target_name}_pct"] = min(margins)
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
