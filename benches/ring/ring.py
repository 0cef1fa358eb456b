#!/usr/bin/env python3
"""Ring sign-off bench: every band at VCTRL 0.20 and 0.50 V, the bands near 300, 400 and 500 MHz
at VMID, the bands nearest those targets at 0.24, 0.32, 0.38 and 0.46 V for Kvco/f and at VSS and
VDD for the frequency bound, at mid-scale (with VMID, and VMID under a supply sag for the
pushing) and at both CTR ends, the CTR DAC's steps, and the drift of a band found at one
temperature and supply extreme to the other."""

import csv
import math
import multiprocessing
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import bands  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

CODES = range(32)
TARGETS = {"2g7": (300e6, 3), "3g6": (400e6, 4), "4g5": (500e6, 5)}
TAPS = [f"t{k}" for k in range(9)]
# CLKOUT runs at nine times the ring
CLKOUT_RATIO = 9

# Largest step. tt and ss take 3 ps: bands 0, 6 and 20 gave the same level frequencies within
# 0.02 % at 2 and 3 ps. At ff and at the cold extreme a run takes 2 ps unless it holds one of
# the fastest bands; band 0 at ff stopped on "timestep too small" at the bench's IREF diode at
# 2 ps, and band 30 at 3 ps, so the bands below FAST_CODES keep 1.5 ps there. These are the
# bands that were expected above 600 MHz at VMID when the rule was set. A retry after a stop
# always takes the fallback step.
# A crossing takes its process corner's entries here and in the frequency guesses below.
STEP = {"tt": "3p", "ss": "3p"}
COLD_STEP = "2p"
FALLBACK_STEP = "1.5p"
FAST_CODES = {"tt": 2, "ss": 0, "ff": 6}

# Expected frequency of a band in the band table: F_CODE0 / (1 + SPREAD * code / 31) at VMID,
# times exp(GAIN_GUESS * (VCTRL - VMID)). At tt it is fitted to the table of a run of the bench
# at 44efd8a, whose bands lay within -4.2 to +0.9 % of it; at ss and ff it takes the same shape
# through the slowest and fastest band of that corner's last sign-off run. Later runs at the
# corner expect the frequencies that the table measured, the CTR ends scaled by the DAC's
# current, and the runs at an extreme scale them by the drift once the picks have run there.
F_CODE0 = {"tt": 730e6, "ss": 569e6, "ff": 922e6}
SPREAD = {"tt": 2.28, "ss": 2.35, "ff": 2.08}
GAIN_GUESS = 0.53

# A level holds WHOLE expected periods after its wait: one whole period of some tap fits in
# 1 + 1/9 periods, because the nine taps' rising edges lie a ninth of a period apart. The
# expectation is divided by a margin: TABLE_MARGIN for the formula, MEASURED_MARGIN for the
# table's own frequencies at the corner, EXTREME_MARGIN at an extreme before its drift is known
# and DRIFT_MARGIN after.
WHOLE = 1.12
TABLE_MARGIN = 1.07
MEASURED_MARGIN = 1.04
EXTREME_MARGIN = 1.3
DRIFT_MARGIN = 1.08

# Each level waits for the ring to settle before its periods count. The first level also
# holds the ring's start from its metastable point: it oscillates fully 2 ns after the start and
# then runs fast by 0.04 % at 2 ns, fading over about 20 ns (0.12 % at 5 ns at ss). The CTR
# runs, whose first level (VSS) serves only the bound, and the drift runs, whose margins are
# several percent, measure after RAIL_START; the table and the run near the targets after
# 5.5 ns. After a VCTRL step the
# frequency settles through the VCTRL filter, VBM, VBP and VBQ; the band table's one step of
# 300 mV waits 5.5 ns. In settling runs of the present bias (ring notes, "Cutting the bench") a
# step of 140 to 210 mV, to or from a rail as well, left at most 0.014 % of f after 5 ns and
# 0.003 % after 6 ns at ss and CTR 0, so the Kvco and rail levels wait 5.5 ns (about 0.1 % of
# Kvco/f). A band switch at a held VCTRL that flips two bits left up to 0.03 % after 1.5 ns and
# 0.003 % after 2 ns, so the table and the drift runs wait TABLE_SWITCH and the Kvco runs SWITCH.
SWITCH = 2.0e-9
TABLE_SWITCH = 1.5e-9
RAIL_START = 4.0e-9
# The band table holds every band at the two VCTRL limits, as the plan's bench does (ecpll
# architecture, Benches and run time); VMID runs only in the bands near the targets, in a run of
# its own with the same waits (NEAR_PLAN).
BAND_PLAN = dict(levels=(bands.VLOW, bands.VHIGH), start=5.5e-9, settle=5.5e-9,
                 switch=TABLE_SWITCH, margin=TABLE_MARGIN)
NEAR_PLAN = dict(start=5.5e-9, settle=4.5e-9, switch=TABLE_SWITCH, margin=MEASURED_MARGIN)
# Kvco/f at the window edges from secants of 80 mV centred on them. The frequency at the window
# edges, and at VMID in the CTR-end runs, comes from the cubic of ln f through the four levels:
# in the tt run of the bench at 44efd8a that cubic put 0.21 and 0.49 V within 0.1 % of the
# frequencies measured there. Secants of 140 mV about the same centres read up to 1.4 % lower
# at the CTR ends, from the curve's third-order term. The rails give the frequency bound (design
# review P4, Q5), VSS first, where the run starts anyway.
KVCO_PLAN = dict(levels=(0.24, 0.32, 0.38, 0.46), start=RAIL_START, settle=5.5e-9, switch=SWITCH,
                 margin=MEASURED_MARGIN)
KVCO_POINTS = {"lo": (0, 1), "hi": (2, 3)}
WINDOW = (0.28, 0.42)
VSS = 0.0
LOW_RAIL_GAIN = 0.6
RAMP = 0.2e-9

# Bands of the table stepped inside one transient, VCTRL level by level, so that each run
# pays the ring's start and two VCTRL waits once. Bands that need the fallback step run apart.
# A stop reruns the whole run at the fallback step, so the runs are kept to about a third of
# the table: a run of bands 18 to 6 at ff stopped at 67 ns on the IREF diode at 2 ps.
TABLE_GROUP = 11

# Supply pushing: the picked bands at VMID with VDD and then with VDD less SAG, in the
# mid-scale Kvco run. A sag moves the starving current within about 5 ns (design review M4).
SAG = 0.02
SAG_SETTLE = 5.0e-9

# CTR is held in each run, because its 6.6 us low-pass is far too slow to step in a transient.
# The ends are run for Kvco/f, range and bound, and the DAC's steps come from a DC sweep of the
# bias alone, turned into frequency by the ring's own response to its current between the ends.
CTR_MID = 128
CTR_ENDS = (0, 255)

# Iteration limit of each point of the DAC sweep, before gmin stepping. With ngspice's 50 the
# sweep at tt took half the CPU of 1000 and gave every code's current within 0.007 %; a sweep
# that stops is run again with 1000.
DAC_ITL2 = (50, 1000)

# Temperature and supply extremes for the drift rows, at the corner's process and passives. At
# an extreme that is the corner itself (hot at ss, cold at ff) the run near the targets stands
# for the picks and the search there.
EXTREMES = {"cold": (-40.0, 0.735), "hot": (125.0, 0.665)}
DRIFT_SETTLE = dict(start=RAIL_START, settle=TABLE_SWITCH)


# A run with a level that shows no whole period is run once more with longer levels. One that
# stops on a time-step error is run once more with longer levels, which also moves the source
# breakpoints off the ring edges, at the fallback step and with a smaller shunt on every node,
# which has rescued operating points at -40 C.
RETRY_STRETCH = 1.6
RSHUNT = ("1e9", "1e8")

# The operating point at -40 C converges from one guess of the bias lines at ff and ss and
# only from another at tt, so the last retry swaps the deck's guess for the second one.
BIAS_GUESS = (".nodeset v(bref)=0.3 v(iring)=0.32 v(xring.xbias.vbm)=0.38 v(xring.vbn)=0.38 "
              "v(xring.vbp)=0.31 v(xring.xbias.xdac.vf)=0.36 v(xring.xbias.sum)=0.36 "
              "v(xring.xbias.vbs)=0.40 v(xring.xbias.vfp)=0.47 v(xring.xbias.vfn)=0.29 "
              "v(xring.xbias.dump)=0.38 v(xring.xbias.xdac.vbq)=0.32",
              ".nodeset v(bref)=0.3 v(iring)=0.33 v(xring.xbias.vbm)=0.40 v(xring.vbn)=0.37 "
              "v(xring.vbp)=0.32 v(xring.xbias.xdac.vf)=0.33 v(xring.xbias.sum)=0.33 "
              "v(xring.xbias.vbs)=0.39 v(xring.xbias.vfp)=0.42 v(xring.xbias.vfn)=0.27 "
              "v(xring.xbias.dump)=0.40 v(xring.xbias.xdac.vbq)=0.30")


def log(text):
    print(text, file=sys.stderr, flush=True)


def expected_frequency(code, corner_name, vctrl=bands.VMID):
    # a corner the table does not know takes the slowest one's
    known = corner_name if corner_name in F_CODE0 else "ss"
    f_mid = F_CODE0[known] / (1 + SPREAD[known] * code / 31)
    return f_mid * float(np.exp(GAIN_GUESS * (vctrl - bands.VMID)))


def table_frequency(f020, f050, code, vctrl):
    """Expected frequency of a band from the band table: ln f linear in VCTRL through its two
    limits, the upper limit's frequency above it, and below the lower limit LOW_RAIL_GAIN times
    the table's gain. The ring's gain falls towards either rail: from 0.21 V to VSS it was 0.22
    to 0.27 /V in the settling runs, against about 0.53 /V between the limits."""
    low, high = float(f020[code]), float(f050[code])
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise bands.BandError(f"band {code} has no usable limits")
    gain = np.log(high / low) / (bands.VHIGH - bands.VLOW)
    if vctrl >= bands.VHIGH:
        return high
    if vctrl < bands.VLOW:
        gain *= LOW_RAIL_GAIN
    return low * float(np.exp(gain * (vctrl - bands.VLOW)))


def level_codes(plan, code):
    """Band code of each level: the plan's own list, else the job's code throughout."""
    codes = plan.get("codes", [code] * len(plan["levels"]))
    if len(codes) != len(plan["levels"]):
        raise bands.BandError("a plan needs one band code a level")
    return list(codes)


def level_sags(plan):
    """Supply sag of each level (V below VDD), none unless the plan lists them."""
    sags = plan.get("sags", [0.0] * len(plan["levels"]))
    if len(sags) != len(plan["levels"]):
        raise bands.BandError("a plan needs one supply sag a level")
    return list(sags)


def level_settle(plan, previous, current):
    """Wait of a level after the one before: the longest that any changed input needs.

    previous and current are (VCTRL, code, sag); a change of code alone is a band switch."""
    waits = [plan.get("switch", plan["settle"])]
    if current[0] != previous[0]:
        waits.append(plan["settle"])
    if current[2] != previous[2]:
        waits.append(plan.get("sag_settle", plan["settle"]))
    return max(waits)


def level_windows(plan, code, corner_name, stretch=1.0):
    """(start, settled, stop) of each level, and the PWL points of VCTRL and of the band code."""
    windows, points, code_points = [], [], []
    t = 0.0
    inputs = list(zip(plan["levels"], level_codes(plan, code), level_sags(plan)))
    expected = plan.get("expected")
    if expected is not None and len(expected) != len(inputs):
        raise bands.BandError("a plan needs one expected frequency a level")
    for k, (level, level_code, _) in enumerate(inputs):
        f = expected[k] if expected is not None else expected_frequency(level_code, corner_name, level)
        if not (np.isfinite(f) and f > 0):
            raise bands.BandError(f"level {k} expects no usable frequency")
        hold = stretch * plan.get("margin", TABLE_MARGIN) * WHOLE / f
        settle = plan["start"] if k == 0 else level_settle(plan, inputs[k - 1], inputs[k])
        stop = t + settle + hold
        windows.append((t, t + settle, stop))
        start = 0.0 if k == 0 else t + RAMP
        points += [(start, level), (stop, level)]
        code_points += [(start, level_code), (stop, level_code)]
        t = stop
    return windows, points, code_points


def supply_source(plan, windows):
    """Value of the VDD source: the corner's parameter, or a PWL when the plan sags it."""
    sags = level_sags(plan)
    if not any(sags):
        return "{vdd}"
    # a point only where a ramp starts or ends, so the source adds no breakpoints of its own
    points = [(0.0, sags[0])]
    for k in range(1, len(sags)):
        if sags[k] != sags[k - 1]:
            start = windows[k][0]
            points += [(start, sags[k - 1]), (start + RAMP, sags[k])]
    points.append((windows[-1][2], sags[-1]))
    return "pwl(" + " ".join(f"{t:.4e} {{vdd-{sag:.4f}}}" for t, sag in points) + ")"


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
    cold = corner.get("temp") is not None and corner["temp"] < 0
    process = spice.process_name(corner)
    if process in STEP and not cold:
        return STEP[process]
    # ff, the cold extreme and corners the table does not know
    if codes and min(codes) >= FAST_CODES.get(process, 0):
        return COLD_STEP
    return FALLBACK_STEP


def run_levels(job, stretch=1.0, rshunt=RSHUNT[0], guess=0, step=None):
    code, plan, corner, folder = job
    windows, points, code_points = level_windows(plan, code, spice.process_name(corner), stretch)
    values = band_sources(code_points, corner["vdd"])
    ctr = plan.get("ctr", CTR_MID)
    values.update({f"C{k}": (ctr >> k) & 1 for k in range(8)})
    values.update(VCTRL_PWL=" ".join(f"{t:.4e} {v}" for t, v in points),
                  TSTOP=f"{windows[-1][2]:.4e}", VDD=supply_source(plan, windows),
                  STEP=step or step_limit(corner, level_codes(plan, code)), RSHUNT=rshunt)
    deck = spice.fill((Path(__file__).resolve().parent / "ring_osc.sp").read_text(), values)
    if BIAS_GUESS[0] not in deck:
        raise spice.SimError("ring_osc.sp no longer holds the first bias guess")
    _, cpu = spice.run(deck.replace(BIAS_GUESS[0], BIAS_GUESS[guess]), folder, corner)

    data = measure.read_wrdata(folder / "ring_osc.txt", TAPS + ["idd", "vctrl"])
    t = data["time"]
    log(f"{Path(folder).name}: {cpu:.0f} CPU-s for {windows[-1][2] * 1e9:.1f} ns at {values['STEP']}, "
        f"{t.size} points")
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
    except bands.BandError as exc:
        # a level without a whole period ran slower than expected, which a longer level mends
        log(f"band {job[0]} run again with longer levels: {str(exc).splitlines()[-1]}")
        retry = dict(stretch=RETRY_STRETCH)
    except spice.SimError as exc:
        log(f"band {job[0]} run again: {str(exc).splitlines()[-1]}")
        retry = dict(stretch=RETRY_STRETCH, rshunt=RSHUNT[1], step=FALLBACK_STEP)
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_levels(job, **retry)
    except (spice.SimError, bands.BandError) as exc:
        log(f"band {job[0]} run with the second bias guess: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return f"band {job[0]} failed: {exc}"
    try:
        return run_levels(job, RETRY_STRETCH, RSHUNT[1], guess=1, step=FALLBACK_STEP)
    except (spice.SimError, bands.BandError, measure.MeasureError) as exc:
        return f"band {job[0]} failed: {exc}"


def pool_size():
    # Under sign-off the ring benches run at nice 10 beside the loop benches and are the last
    # to end, so each corner keeps three runs going once the loop's cores are free.
    if os.environ.get("SIGNOFF_CORNER"):
        return 3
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


def stepped_plan(base, codes, steps, ctr=CTR_MID):
    """The codes at each (VCTRL, sag) step in turn, in alternate order, so that a step of
    VCTRL or of the supply leaves the band as it is."""
    levels, level_codes_, sags = [], [], []
    for k, (level, sag) in enumerate(steps):
        order = list(codes) if k % 2 == 0 else list(codes)[::-1]
        levels += [level] * len(order)
        level_codes_ += order
        sags += [sag] * len(order)
    return dict(base, levels=tuple(levels), codes=level_codes_, sags=sags, ctr=ctr)


def split(codes, size):
    """Codes in order, in the fewest groups of at most size, of near equal length."""
    count = -(-len(codes) // size)
    return [codes[k * len(codes) // count:(k + 1) * len(codes) // count] for k in range(count)]


def table_jobs(corner, folder):
    """Band table runs, up to TABLE_GROUP bands a run at VLOW and VHIGH, slowest first."""
    codes = sorted(CODES, reverse=True)
    fast = [code for code in codes if step_limit(corner, [code]) == FALLBACK_STEP]
    slow = [code for code in codes if code not in fast]
    groups = [group for part in (slow, fast) if part for group in split(part, TABLE_GROUP)]
    steps = [(level, 0.0) for level in BAND_PLAN["levels"]]
    jobs = []
    for group in groups:
        label = f"bands{group[0]:02d}_{group[-1]:02d}"
        jobs.append((label, (label, stepped_plan(BAND_PLAN, group, steps), corner, folder / label)))
    return jobs


def ends_levels(vdd, ctr):
    """VCTRL levels of a CTR run: VSS, the Kvco levels, VMID at mid-scale, and VDD."""
    middle = (bands.VMID,) if ctr == CTR_MID else ()
    return (VSS,) + tuple(sorted(KVCO_PLAN["levels"] + middle)) + (vdd,)


def kvco_job(picks, ctr, corner, folder, expect=None, more=()):
    """One run of the picked bands at VSS, the Kvco levels and VDD, CTR held. At mid-scale VMID
    is run in the middle with VDD and then with VDD less SAG, for the pushing, and the bands in
    more at VMID as well. The Kvco levels come after VSS, because the first level of a run still
    carries a little of the ring's start (up to about 0.1 % of f at tt). expect(code, VCTRL, ctr)
    gives each level's expected frequency."""
    steps = [(level, 0.0) for level in ends_levels(corner["vdd"], ctr)]
    if ctr == CTR_MID:
        steps.insert(steps.index((bands.VMID, 0.0)) + 1, (bands.VMID, SAG))
    plan = stepped_plan(dict(KVCO_PLAN, sag_settle=SAG_SETTLE), picks, steps, ctr)
    if more:
        if ctr != CTR_MID:
            raise bands.BandError("only the mid-scale run holds VMID")
        # after the picks at VMID with VDD, so that they cost band switches only
        k = max(n for n, (v, sag) in enumerate(zip(plan["levels"], plan["sags"]))
                if v == bands.VMID and sag == 0.0) + 1
        plan["levels"] = plan["levels"][:k] + (bands.VMID,) * len(more) + plan["levels"][k:]
        plan["codes"] = plan["codes"][:k] + list(more) + plan["codes"][k:]
        plan["sags"] = plan["sags"][:k] + [0.0] * len(more) + plan["sags"][k:]
    if expect is not None:
        plan["expected"] = [expect(code, level, ctr) for code, level in zip(plan["codes"], plan["levels"])]
    return f"ctr{ctr}", plan, corner, folder


def by_level(plan, values):
    """Values of a run keyed by (code, VCTRL, sag) of each level."""
    keys = list(zip(level_codes(plan, None), plan["levels"], level_sags(plan)))
    if len(values) != len(keys):
        raise bands.BandError(f"{len(values)} values for {len(keys)} levels")
    if len(set(keys)) != len(keys):
        raise bands.BandError("a run measures each band, VCTRL and sag once")
    return dict(zip(keys, values))


def vmid_job(label, codes, ctr, corner, folder, waits=DRIFT_SETTLE, expected=None, margin=None):
    """One run at VMID stepping through band codes, CTR held."""
    plan = dict(waits, levels=(bands.VMID,) * len(codes), codes=list(codes), ctr=ctr)
    if expected is not None:
        plan["expected"] = [float(f) for f in expected]
    if margin is not None:
        plan["margin"] = margin
    return label, plan, corner, folder


def around(code, size=len(CODES)):
    """A band and its two neighbours, inside the table."""
    return {c for c in (code - 1, code, code + 1) if 0 <= c < size}


def near_codes(f020, f050, targets=TARGETS):
    """Bands to run at VMID before the picks: for each target the band whose estimated VMID
    frequency is nearest and its two neighbours, and the band that covers 500 MHz best, whose
    VMID the lock point's parabola needs. Slowest first."""
    estimate = bands.mid_estimate(f020, f050)
    codes = set()
    for target, _ in targets.values():
        codes |= around(bands.nearest_band(estimate, target), estimate.size)
    codes.add(bands.best_cover_band(f020, f050, targets["4g5"][0])[0])
    return sorted(codes, reverse=True)


def missing_neighbours(picks, measured, size=len(CODES)):
    """Neighbours of the picked bands not yet run at VMID; the reach of a pick needs its step
    to both neighbours."""
    wanted = {c for code in picks for c in (code - 1, code + 1) if 0 <= c < size}
    return sorted(wanted - set(measured), reverse=True)


def bracket(freqs, target):
    """The two adjacent bands whose frequencies lie either side of target, or the end band
    when target lies beyond it. Bands run slower as the code rises."""
    f = np.asarray(freqs, dtype=float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)):
        raise bands.BandError("need a finite frequency for every band")
    faster = np.nonzero(f >= target)[0]
    if faster.size == 0:
        return [0]
    code = int(faster.max())
    return [code] if code == f.size - 1 else [code, code + 1]


def bracketed(measured, target, size=len(CODES)):
    """Whether the measured bands (code to frequency) settle which band is nearest target:
    two adjacent bands either side of it, or an end band with target beyond it."""
    if 0 in measured and measured[0] < target:
        return True
    if size - 1 in measured and measured[size - 1] > target:
        return True
    return any(code + 1 in measured and measured[code] >= target >= measured[code + 1]
               for code in measured)


def merged_mid(estimate, measured):
    """VMID frequency of every band: measured where run, else estimated."""
    mid = np.array(estimate, dtype=float)
    for code, freq in measured.items():
        mid[code] = freq
    return mid


def sweep_currents(data):
    """Geometric mean of the two starve currents at each of the 256 codes of a DC sweep."""
    if not np.array_equal(data["time"], np.arange(256)):
        raise measure.MeasureError("the CTR sweep does not hold every code from 0 to 255 once")
    # the sources read negative into the devices
    return np.sqrt(np.abs(data["in"]) * np.abs(data["ip"]))


def dac_sweep(job):
    """Stage currents of one NMOS and one PMOS starve device at every CTR code (DC, bias alone)."""
    corner, folder = job
    for k, limit in enumerate(DAC_ITL2):
        deck = spice.fill((Path(__file__).resolve().parent / "ring_ctr.sp").read_text(),
                          dict(VCTRL=bands.VMID, ITL2=limit))
        try:
            _, cpu = spice.run(deck, folder, corner)
            log(f"{Path(folder).name}: {cpu:.0f} CPU-s for the DC sweep, itl2 = {limit}")
            return sweep_currents(measure.read_wrdata(folder / "ring_ctr.txt", ["in", "ip"]))
        except (spice.SimError, measure.MeasureError) as exc:
            if k == len(DAC_ITL2) - 1:
                return f"CTR sweep failed: {exc}"
            log(f"{Path(folder).name}: stopped after {getattr(exc, 'cpu', 0.0):.0f} CPU-s with itl2 = {limit}, "
                f"run again")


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


def same_point(corner, extreme):
    """Whether an extreme lies at the corner's own temperature and supply."""
    if corner.get("temp") is None or corner.get("vdd") is None:
        return False
    return math.isclose(corner["temp"], extreme["temp"]) and math.isclose(corner["vdd"], extreme["vdd"])


def main():
    # the bands yield to the ff loop runs, the longest chain of sign-off, as the loop's tt and ss runs do
    os.nice(10)
    corner = spice.corner_from_env("ring")
    work = Path(corner["folder"])
    work.mkdir(parents=True, exist_ok=True)
    workers = pool_size()
    log(f"ring bench at {corner['name']} (tables of {spice.process_name(corner)}), {workers} workers")
    try:
        extremes = {name: at_extreme(corner, name) for name in EXTREMES}
    except spice.SimError as exc:
        log(str(exc))
        return 1
    apart = [name for name in EXTREMES if not same_point(corner, extremes[name])]
    other = {"cold": "hot", "hot": "cold"}
    for name in EXTREMES:
        if name not in apart:
            log(f"the {name} extreme is the corner itself, so the run near the targets stands for "
                f"its picks and search")

    table_runs = table_jobs(corner, work)
    pool = multiprocessing.Pool(workers)
    try:
        # the DAC sweep needs nothing from the table, so it runs beside it
        first, failed = run_mixed(pool, table_runs + [("dac", (corner, work / "dac"))])
        if failed:
            return 1
        table = {}
        for label, job in table_runs:
            freqs = by_level(job[1], first[label][0])
            for code in set(job[1]["codes"]):
                table[code] = [freqs[(code, level, 0.0)] for level in BAND_PLAN["levels"]]
        f020, f050 = (np.array([table[code][k] for code in CODES]) for k in range(2))
        estimate = bands.mid_estimate(f020, f050)
        current = first["dac"]
        guessed = sorted({bands.nearest_band(estimate, target) for target, _ in TARGETS.values()},
                         reverse=True)

        def expect(code, vctrl, ctr=CTR_MID):
            return table_frequency(f020, f050, code, vctrl) * current[ctr] / current[CTR_MID]

        # VMID in the bands near the targets, and the bands nearest them by the estimate at
        # each extreme apart from the corner, for the drift there
        near = near_codes(f020, f050)
        jobs = [("near", vmid_job("near", near, CTR_MID, corner, work / "near", NEAR_PLAN,
                                  [expect(code, bands.VMID) for code in near]))]
        jobs += [(f"{name}_picks", vmid_job(f"{name}_picks", guessed, CTR_MID, extremes[name],
                                            work / f"{name}_picks",
                                            expected=[expect(code, bands.VMID) for code in guessed],
                                            margin=EXTREME_MARGIN))
                 for name in apart]
        second, failed = run_mixed(pool, jobs)
        if failed:
            return 1
        measured = dict(zip(near, second["near"][0]))
        mid_power = dict(zip(near, second["near"][1]))
        picks = pick_at(second["near"][0], near, TARGETS)
        chosen = sorted(set(picks.values()), reverse=True)
        more = missing_neighbours(chosen, measured)
        mid_now = merged_mid(estimate, measured)
        # VMID at each extreme apart, code to frequency
        seen = {name: dict(zip(guessed, second[f"{name}_picks"][0])) for name in apart}

        def predicted(name):
            """VMID of every band at an extreme: at an extreme apart the corner's scaled by the
            drift of the bands run there, and those bands' own."""
            if name not in apart:
                return mid_now
            codes = sorted(seen[name])
            scale = np.interp(np.arange(len(CODES)), codes, [seen[name][c] / mid_now[c] for c in codes])
            mid = mid_now * scale
            for code, freq in seen[name].items():
                mid[code] = freq
            return mid

        def search_jobs(round_):
            """At each extreme apart, the bands either side of each target that have not run
            there, as the search's last two counts compare them."""
            jobs = []
            for name in apart:
                mid = predicted(name)
                wanted = set()
                for target, _ in TARGETS.values():
                    if not bracketed(seen[name], target):
                        wanted |= set(bracket(mid, target))
                codes = sorted(wanted - set(seen[name]), reverse=True)
                if codes:
                    label = f"{name}_search{round_}"
                    jobs.append((label, vmid_job(label, codes, CTR_MID, extremes[name], work / label,
                                                 expected=mid[codes], margin=DRIFT_MARGIN)))
            return jobs

        def take_search(results, jobs):
            for label, job in jobs:
                seen[label.split("_")[0]].update(zip(job[1]["codes"], results[label][0]))

        # Kvco/f, bound and pushing at mid-scale, with any neighbour of a pick not yet at VMID,
        # and the first search at each extreme apart
        if more:
            log(f"neighbours of the picks run at VMID in the mid-scale run: {more}")
        kvco_runs = {CTR_MID: kvco_job(chosen, CTR_MID, corner, work / "ctr128", expect, more)}
        searches = search_jobs(0)
        third, failed = run_mixed(pool, [("ctr128", kvco_runs[CTR_MID])] + searches)
        if failed:
            return 1
        take_search(third, searches)
        mid_run = kvco_runs[CTR_MID][1]
        mid_levels = by_level(mid_run, list(zip(third["ctr128"][0], third["ctr128"][1])))
        for code in more:
            measured[code], mid_power[code] = mid_levels[(code, bands.VMID, 0.0)]
        for round_ in (1, 2):
            searches = search_jobs(round_)
            if not searches:
                break
            log(f"search round {round_}: " + ", ".join(label for label, _ in searches))
            results, failed = run_mixed(pool, searches)
            if failed:
                return 1
            take_search(results, searches)
        f035 = merged_mid(estimate, measured)
        found = {}
        for name in EXTREMES:
            if name in apart:
                if not all(bracketed(seen[name], target) for target, _ in TARGETS.values()):
                    log(f"the search at the {name} extreme did not close on every target")
                    return 1
                codes = sorted(seen[name], reverse=True)
                found[name] = pick_at([seen[name][c] for c in codes], codes, TARGETS)
            else:
                found[name] = dict(picks)
            log(f"bands found at the {name} extreme: {found[name]}")

        # Kvco/f, range and bound at both CTR ends, and each found band at the other extreme
        # with CTR at both ends
        for ctr in CTR_ENDS:
            kvco_runs[ctr] = kvco_job(chosen, ctr, corner, work / f"ctr{ctr}", expect)
        jobs = [(f"ctr{ctr}", kvco_runs[ctr]) for ctr in CTR_ENDS]
        end_codes = {}
        for name in EXTREMES:
            codes = sorted(set(found[name].values()), reverse=True)
            mid = predicted(other[name])
            margin = DRIFT_MARGIN if other[name] in apart else MEASURED_MARGIN
            for ctr in CTR_ENDS:
                label = f"{name}_to_{other[name]}_ctr{ctr}"
                end_codes[label] = (name, ctr, codes)
                jobs.append((label, vmid_job(label, codes, ctr, extremes[other[name]], work / label,
                                             expected=mid[codes] * current[ctr] / current[CTR_MID],
                                             margin=margin)))
        fourth, failed = run_mixed(pool, jobs)
        if failed:
            return 1
        ctr_runs = {ctr: by_level(job[1], (third if ctr == CTR_MID else fourth)[f"ctr{ctr}"][0])
                    for ctr, job in kvco_runs.items()}

        # each found band's frequency at the other extreme, by CTR end
        at_ends = {(name, t): {} for name in EXTREMES for t in TARGETS}
        for label, (name, ctr, codes) in end_codes.items():
            values = dict(zip(codes, fourth[label][0]))
            for t, code in found[name].items():
                at_ends[(name, t)][ctr] = values[code]
    finally:
        pool.close()
        pool.join()

    # VMID and its power are written only for the bands run there
    with open(work / "ring_bands.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "f020_hz", "f035_hz", "f050_hz", "p035_w"])
        for code in CODES:
            mid = [f"{measured[code]:.6e}", f"{mid_power[code]:.6e}"] if code in measured else ["nan", "nan"]
            writer.writerow([code, f"{f020[code]:.6e}", mid[0], f"{f050[code]:.6e}", mid[1]])
    # the CTR ends have no VMID of their own
    columns = ends_levels(corner["vdd"], CTR_MID)
    with open(work / "ring_kvco.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ctr", "code"] + [f"f{round(v * 100):03d}_hz" for v in columns])
        for ctr, freqs in ctr_runs.items():
            for code in chosen:
                writer.writerow([ctr, code] + [f"{freqs[(code, v, 0.0)]:.6e}" if (code, v, 0.0) in freqs
                                               else "nan" for v in columns])
    np.savetxt(work / "ring_ctr.csv", np.column_stack([np.arange(256), first["dac"]]),
               fmt=["%d", "%.6e"], delimiter=",", header="ctr,starve_current_a", comments="")

    figures = {}
    try:
        for name, (target, _) in TARGETS.items():
            figures[f"cover_{name}_pct"] = bands.cover_pct(f020, f035, f050, target)
        figures["overlap_pct"] = bands.overlap_pct(f020, f050)
        for name, (target, ratio) in TARGETS.items():
            if bands.nearest_band(f035, target) != picks[name]:
                raise bands.BandError(f"an estimated VMID lies nearer {target / 1e6:.0f} MHz than band {picks[name]}")
            figures[f"reach_{name}_pct"] = bands.reach_pct(f020, f035, f050, target, ratio)
        code, vlock, kvco, kvco_per_f = bands.lock_point(f020, f035, f050, TARGETS["4g5"][0])
        log(f"500 MHz locks in band {code} at VCTRL {vlock:.3f} V")
        figures["kvco_mhz_per_v"] = kvco / 1e6
        figures["kvco_per_v"] = kvco_per_f

        # Kvco/f at mid-scale and at both ends, at the KVCO_PLAN levels
        gains = []
        levels = KVCO_PLAN["levels"]
        for name, code in picks.items():
            figures[f"band_{name}"] = code
            for ctr, freqs in ctr_runs.items():
                suffix = "" if ctr == CTR_MID else f"_ctr{ctr}"
                for side, (a, b) in KVCO_POINTS.items():
                    value = bands.kvco_per_f(levels[a], freqs[(code, levels[a], 0.0)],
                                             levels[b], freqs[(code, levels[b], 0.0)])
                    figures[f"kvco_f_{name}_{side}{suffix}"] = value
                    gains.append(value)
        figures["kvco_f_ratio"] = max(gains) / min(gains)
        figures["kvco_f_min"] = min(gains)

        # supply pushing at VMID and mid-scale, in percent of f for 10 mV more VDD
        for name, code in picks.items():
            freqs = ctr_runs[CTR_MID]
            figures[f"pushing_{name}_pct_per_10mv"] = bands.pushing_pct(
                freqs[(code, bands.VMID, 0.0)], freqs[(code, bands.VMID, SAG)], -SAG)

        def at_vmid(ctr, code):
            freqs = ctr_runs[ctr]
            return bands.log_interp(levels, [freqs[(code, v, 0.0)] for v in levels], bands.VMID)

        # the cubic against the measured VMID at mid-scale, the check on VMID at the CTR ends
        figures["vmid_fit_err_pct"] = max(
            abs(at_vmid(CTR_MID, code) / ctr_runs[CTR_MID][(code, bands.VMID, 0.0)] - 1) * 100
            for code in chosen)

        # frequency bound in GHz of CLKOUT: from the target at a window edge to a rail, VDD from
        # 0.28 V and VSS from 0.42 V
        for name, code in picks.items():
            target = TARGETS[name][0] * CLKOUT_RATIO
            for ctr, freqs in ctr_runs.items():
                kvco_levels = [freqs[(code, v, 0.0)] for v in levels]
                edges = [bands.log_interp(levels, kvco_levels, v) for v in WINDOW]
                figures[f"bound_fast_{name}_ctr{ctr}_ghz"] = bands.bound_hz(
                    target, freqs[(code, corner["vdd"], 0.0)], edges[0]) / 1e9
                figures[f"bound_slow_{name}_ctr{ctr}_ghz"] = bands.bound_hz(
                    target, freqs[(code, VSS, 0.0)], edges[1]) / 1e9

        # CTR range at VMID, the worst of the three picked bands each way
        lows, highs, responses = [], [], []
        for code in chosen:
            f_low, f_high = (at_vmid(ctr, code) for ctr in CTR_ENDS)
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
                runs = [at_ends[(name, target_name)][ctr] for ctr in CTR_ENDS]
                margins.append(bands.drift_margin_pct(runs[0], runs[1], target))
                log(f"drift {target_name}, band {picked[target_name]} from the {name} extreme: "
                    f"{runs[0] / 1e6:.1f} to {runs[1] / 1e6:.1f} MHz over CTR at the other")
            figures[f"drift_{target_name}_pct"] = min(margins)
    except bands.BandError as exc:
        log(f"band figures: {exc}")
        return 1
    figures["power_500_mw"] = mid_power[picks["4g5"]] * 1e3
    figures["f_500_mhz"] = f035[picks["4g5"]] / 1e6
    figures["fmin_mhz"] = float(np.min(f020)) / 1e6
    figures["fmax_mhz"] = float(np.max(f050)) / 1e6
    figures["cpu_s"] = cpu_seconds()

    try:
        print("\n".join(measure.figure_lines(figures, ".4f")))
    except measure.MeasureError as exc:
        log(str(exc))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
