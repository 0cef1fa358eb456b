#!/usr/bin/env python3
"""Bias bench: pump code weights, the release, and the ring bias through CTR carries, restarts
and supply steps."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import pll  # noqa: E402
import registers  # noqa: E402
import spice  # noqa: E402
from decks import corner_spread  # noqa: E402

ICP_CODES = range(1, 32)
IREF_A = 10e-6
STEERING = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}   # UP, UPB, DN, DNB

# release: REF from 1 ns, PRESET off and RSTB high 30 ps after its second rising edge
PERIOD = 10e-9
REF_START = 1e-9
RELEASE_EDGE = 1
CLOCK_TO_OUTPUT = 30e-12
RELEASE_STEP = "5p"
# at ff the release run stops on the bench's IREF diode at a REF edge with a 5 ps step
# (and with gear), and finishes at 1 ps, so a stopped run is run once more at that step
RELEASE_FALLBACK = "1p"

# worst carries, each run both ways; 0 and 1 carry the largest relative step
CARRIES = ((127, 128), (63, 64), (191, 192), (31, 32), (15, 16), (0, 1), (254, 255))
CTR_CHANGE_S = 0.5e-6
CTR_RUN_S = 40e-6
BIAS_STEP = "20n"
# With trap a carry run can stop on the bench's IREF diode, a node with no capacitor of its
# own, a few hundred ps into a CTR edge ("timestep too small" at tt), and finishes with gear,
# so a stopped carry or settling run is run once more with gear.
CARRY_FALLBACK = "gear"

# band search starts 30 REF cycles after a restart
SEARCH_DELAY_S = 0.3e-6
SUPPLY_RAMP_S = 0.1e-6
RESTART_FROM = 78
RESTART_AT_S = 0.5e-6

# supply steps inside the specification's range (0.7 V within 5 %), with VCTRL at the middle
# of the centring window
SUPPLY_RANGE_V = (0.665, 0.735)
SUPPLY_SMALL_V = 0.010
SUPPLY_AT_S = 0.1e-6
SUPPLY_EDGE_S = 100e-12
SUPPLY_FAST_S = 5e-9
SUPPLY_VCTRL = 0.35
# PERR sets for a phase offset of about its window less the reset pulse. The narrowest window
# measured is 98.9 ps (fast and hot crossing) and the shortest reset pulse 54.4 ps (ff), both
# from the detector notes ("PERR window"). The reset pulse at that crossing was not measured,
# and a longer one lowers the threshold, so the offset threshold is an upper bound.
PERR_WINDOW_S = 98.9e-12
RESET_PULSE_S = 54.4e-12

KICK_GAIN = 0.8
KICK_GRID_S = 5e-9
# the loop model runs on past the end of a carry run, holding its last value
KICK_TAIL_S = 20e-6
EDGE = 20e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def bit(code, k):
    return (code >> k) & 1


# Results printed by the control blocks

def tagged(text, tag, width):
    """Rows of floats from the lines that start with tag, each with width numbers after it."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 1:
            raise measure.MeasureError(f"garbled {tag} line: {line.strip()!r}")
        try:
            row = [float(w) for w in words[1:]]
        except ValueError as exc:
            raise measure.MeasureError(f"garbled {tag} line: {line.strip()!r}") from exc
        if not all(np.isfinite(row)):
            raise measure.MeasureError(f"non-finite value in {tag} line: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise measure.MeasureError(f"no {tag} line in the run's output")
    return rows


def end_currents(text):
    """Settled PMOS and NMOS starve currents from the run's single BIAS_END line, as magnitudes."""
    rows = tagged(text, "BIAS_END", 2)
    if len(rows) != 1:
        raise measure.MeasureError(f"{len(rows)} BIAS_END lines, one expected")
    pmos, nmos = rows[0]
    if not (pmos > 0 and nmos < 0):
        raise measure.MeasureError(f"starve currents of the wrong sign: {pmos:g}, {nmos:g}")
    return pmos, -nmos


# Pump code weights

def icp_errors(text, iref):
    """Error of the UP and DN current at each code against code x iref/4, as
    {(code, side): fraction}, and the IREF read at the pin. UP flows into VCTRL and DN out of it."""
    if not iref > 0:
        raise measure.MeasureError(f"IREF must be positive, not {iref!r}")
    seen, pins = {}, []
    for row in tagged(text, "ICP", 4):
        code, side, current = int(row[0]), "up" if row[1] > 0 else "dn", row[2]
        if (code, side) in seen:
            raise measure.MeasureError(f"code {code} {side} read twice")
        sign = 1 if side == "up" else -1
        if sign * current <= 0:
            raise measure.MeasureError(f"{side} current at code {code} has the wrong sign: {current:g} A")
        seen[(code, side)] = abs(current) / (code * iref / 4) - 1
        pins.append(row[3])
    missing = [(c, s) for c in ICP_CODES for s in STEERING if (c, s) not in seen]
    if missing:
        raise measure.MeasureError(f"no current for code {missing[0][0]} {missing[0][1]}")
    return seen, float(np.mean(pins))


def worst(values):
    """Key and value of the largest magnitude in a dict."""
    if not values:
        raise measure.MeasureError("nothing to pick the worst of")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def icp_deck(vdd):
    lines = []
    for code in ICP_CODES:
        lines += [f"alter vc{k} dc = {vdd * bit(code, k):g}" for k in range(5)]
        for side, levels in STEERING.items():
            lines += [f"alter {name} dc = {vdd * level:g}"
                      for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
            lines += ["op", f"echo ICP {code} {1 if side == 'up' else -1} $&i(evctrl) $&i(viref)"]
    return spice.fill((BENCH / "bias_icp.sp").read_text(), dict(CODES="\n".join(lines)))


# Release

def release_times():
    release = REF_START + RELEASE_EDGE * PERIOD + CLOCK_TO_OUTPUT
    first_fb = REF_START + (RELEASE_EDGE + 1) * PERIOD
    return release, first_fb


def release_deck(vdd, tmax=RELEASE_STEP):
    release, first_fb = release_times()
    values = {f"ICP{k}": vdd * bit(registers.ICP_CODE[5], k) for k in range(5)}
    values.update(T_REF=f"{REF_START:.6e}", T_FB=f"{first_fb:.6e}", T_RELEASE=f"{release:.6e}",
                  TSTOP=f"{first_fb + 1e-9:.6e}", TMAX=tmax)
    return spice.fill((BENCH / "bias_release.sp").read_text(), values)


def release_step(data, vdd):
    """Largest VCTRL move from the release (RSTB rising) to the first FB edge, in V. FB must stay
    low until then and rise on the first REF edge after the release."""
    t = data["time"]
    rstb = measure.crossings(t, data["rstb"], vdd / 2, "rise")
    if rstb.size != 1:
        raise measure.MeasureError(f"RSTB rises {rstb.size} times, once expected")
    release = rstb[0]
    fb = measure.crossings(t, data["fb"], vdd / 2, "rise")
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    if fb.size == 0 or fb[0] <= release:
        raise measure.MeasureError("FB has no rising edge after the release, or rose before it")
    after = ref[ref > release]
    if after.size == 0 or abs(fb[0] - after[0]) > PERIOD / 20:
        raise measure.MeasureError(f"the first FB edge at {fb[0]:.4e} s is not on the first REF edge "
                                   "after the release")
    inside = (t > release) & (t < fb[0])
    base = np.interp(release, t, data["vctrl"])
    span = np.concatenate(([base], data["vctrl"][inside], [np.interp(fb[0], t, data["vctrl"])]))
    return float(np.max(np.abs(span - base)))


# CTR carries and settling

def ctr_sources(start, end, change, vdd):
    lines = []
    for k in range(8):
        old, new = vdd * bit(start, k), vdd * bit(end, k)
        lines += [f"vctr{k} ctr{k}s 0 dc {new:g} pwl(0 {old:g} {change:.6e} {old:g} "
                  f"{change + EDGE:.6e} {new:g})", f"rctr{k} ctr{k}s ctr{k} {{1k*rspread}}"]
    return lines


def with_method(deck, method):
    """The deck with its integration method swapped for another."""
    if deck.count("method=trap") != 1:
        raise spice.SimError("the deck must set method=trap once")
    return deck.replace("method=trap", f"method={method}")


def carry_deck(start, end, vdd, method="trap"):
    wires = [f"cw_ctr{k} ctr{k} 0 {{0.15f*wire*cspread}}" for k in range(8)]
    deck = spice.fill((BENCH / "bias_ctr.sp").read_text(), dict(
        CTR_SOURCES="\n".join(ctr_sources(start, end, CTR_CHANGE_S, vdd)), CTR_WIRES="\n".join(wires),
        PRESET=0, PRESETB=f"{vdd:g}", TSTOP=f"{CTR_CHANGE_S + CTR_RUN_S:.6e}", TMAX=BIAS_STEP))
    return with_method(deck, method)


def settle_deck(case, vdd):
    """Power-up: supply, IREF, CTR 128 and PRESET ramp up together from empty filters, and the
    restart is the end of the ramp. Restart: CTR from 78 to 128 with PRESET on, from settled."""
    lines = []
    if case == "power":
        restart = SUPPLY_RAMP_S
        lines.append(f"vdd vdd 0 dc {vdd:g} pwl(0 0 {restart:.6e} {vdd:g})")
        iref = f"dc {{10u/rspread}} pwl(0 0 {restart:.6e} {{10u/rspread}})"
        for k in range(8):
            lines += [f"ectr{k} ctr{k}s 0 vdd 0 {bit(registers.CTR_MID, k)}",
                      f"rctr{k} ctr{k}s ctr{k} {{1k*rspread}}"]
        lines += ["epre pres 0 vdd 0 1", "rpre pres preset {1k*rspread}", "vpreb presetb 0 0"]
    elif case == "restart":
        restart = RESTART_AT_S
        lines.append(f"vdd vdd 0 {vdd:g}")
        iref = "{10u/rspread}"
        lines += ctr_sources(RESTART_FROM, registers.CTR_MID, restart, vdd)
        lines += [f"vpre pres 0 dc {vdd:g} pwl(0 0 {restart:.6e} 0 {restart + EDGE:.6e} {vdd:g})",
                  "rpre pres preset {1k*rspread}",
                  f"vpreb prebs 0 dc 0 pwl(0 {vdd:g} {restart:.6e} {vdd:g} {restart + EDGE:.6e} 0)",
                  "rpreb prebs presetb {1k*rspread}"]
    else:
        raise ValueError(f"unknown settling case {case!r}")
    deck = spice.fill((BENCH / "bias_settle.sp").read_text(), dict(
        SOURCES="\n".join(lines), IREF=iref, TSTOP=f"{restart + SEARCH_DELAY_S + 0.1e-6:.6e}",
        TMAX=BIAS_STEP))
    return deck, restart


def excursion(t, current, change, end):
    """Largest excursion of a current beyond the two end values of a change, as a fraction of
    their mean. The old value is the one at the change; end is the settled new value."""
    t, current = measure._check(t, current)
    if not t[0] <= change < t[-1]:
        raise measure.MeasureError(f"the change at {change:.3e} s lies outside the run")
    start = float(np.interp(change, t, current))
    if not (start > 0 and end > 0):
        raise measure.MeasureError(f"end currents must be positive, not {start:g} and {end:g}")
    after = current[t >= change]
    beyond = max(float(np.max(after)) - max(start, end), min(start, end) - float(np.min(after)), 0.0)
    return beyond / (0.5 * (start + end))


def deviation(t, current, change, span, grid=KICK_GRID_S):
    """Relative change of a current from its value at the change, on an even grid from the
    change over span; past the end of the run it holds its last value."""
    t, current = measure._check(t, current)
    if not t[0] <= change < t[-1]:
        raise measure.MeasureError(f"the change at {change:.3e} s lies outside the run")
    start = float(np.interp(change, t, current))
    if start <= 0:
        raise measure.MeasureError(f"current at the change must be positive, not {start:g}")
    times = np.arange(int(round(span / grid)) + 1) * grid
    return times, np.interp(change + times, t, current) / start - 1


def kick_s(times, relative, loop):
    """Peak phase error at the reference for a relative frequency trajectory. The ring's
    frequency is taken to move as its starving current does; it follows 0.8 to 0.97 of it,
    so this errs on the safe side."""
    return float(np.max(np.abs(pll.deviation_response(times, relative, loop))))


def kick_loop(rspread, cspread):
    nominal = pll.Loop(pll.ICP_NOMINAL_A, pll.KVCO_NOMINAL_HZ_PER_V, pll.RATIO_NOMINAL, rspread, cspread)
    return pll.scaled(nominal, KICK_GAIN)


# Supply steps

def supply_steps(vdd, low=SUPPLY_RANGE_V[0], high=SUPPLY_RANGE_V[1]):
    """Signed supply steps from vdd: SUPPLY_SMALL_V and the largest inside the range, each way
    the range leaves room for."""
    if not low <= vdd <= high:
        raise measure.MeasureError(f"supply {vdd:g} V lies outside {low:g} to {high:g} V")
    steps = []
    for sign, room in ((1, high - vdd), (-1, vdd - low)):
        room = round(room, 4)
        if room < 1e-3:
            continue
        steps += sorted({sign * min(SUPPLY_SMALL_V, room), sign * room}, key=abs)
    return steps


def supply_name(step):
    return f"supply_{'up' if step > 0 else 'down'}_{abs(step) * 1e3:.0f}mv"


def supply_deck(vdd, step, method="trap"):
    at, new = SUPPLY_AT_S, vdd + step
    # the points after the edge are breakpoints, so the run has a time point at each
    wave = [(0.0, vdd), (at, vdd), (at + SUPPLY_EDGE_S, new), (at + SUPPLY_FAST_S, new),
            (at + 10 * SUPPLY_FAST_S, new)]
    source = f"vdd vdd 0 dc {new:g} pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in wave) + ")"
    ctr = []
    for k in range(8):
        ctr += [f"ectr{k} ctr{k}s 0 vdd 0 {bit(registers.CTR_MID, k)}", f"rctr{k} ctr{k}s ctr{k} {{1k*rspread}}"]
    wires = [f"cw_ctr{k} ctr{k} 0 {{0.15f*wire*cspread}}" for k in range(8)]
    deck = spice.fill((BENCH / "bias_supply.sp").read_text(), dict(
        SUPPLY=source, CTR_SOURCES="\n".join(ctr), CTR_WIRES="\n".join(wires), VCTRL=SUPPLY_VCTRL,
        TSTOP=f"{at + CTR_RUN_S:.6e}", TMAX=BIAS_STEP))
    return with_method(deck, method)


def step_change(t, current, at, delay, settled=None):
    """Relative change of a current from its value at a step at `at`: `delay` after it, or to
    the settled value when one is given."""
    t, current = measure._check(t, current)
    if not (t[0] <= at and at + delay <= t[-1]):
        raise measure.MeasureError(f"{delay:.3e} s after the step at {at:.3e} s lies outside the run")
    start = float(np.interp(at, t, current))
    later = float(np.interp(at + delay, t, current)) if settled is None else settled
    if not (start > 0 and later > 0):
        raise measure.MeasureError(f"currents must be positive, not {start:g} and {later:g}")
    return later / start - 1


def per_10mv(change, step):
    """A relative change for a supply step (V), as % for 10 mV more VDD."""
    if not abs(step) >= 1e-3:
        raise measure.MeasureError(f"a supply step of {step:g} V is too small to scale")
    return change * 100 * SUPPLY_SMALL_V / step


def no_perr_step(points, threshold):
    """Largest step whose peak phase error stays below threshold, from (step, peak error) of one
    sign, taken as linear between the steps run and from zero. With no step reaching the
    threshold, the largest step run."""
    if not threshold > 0:
        raise measure.MeasureError(f"threshold must be positive, not {threshold!r}")
    if not points:
        raise measure.MeasureError("no supply steps to judge")
    points = sorted(points)
    sizes = [size for size, _ in points]
    if sizes[0] <= 0 or len(set(sizes)) != len(sizes):
        raise measure.MeasureError(f"step sizes must be positive and distinct, not {sizes}")
    if not all(np.isfinite(error) and error >= 0 for _, error in points):
        raise measure.MeasureError("peak errors must be finite and not negative")
    size_before, error_before = 0.0, 0.0
    for size, error in points:
        if error >= threshold:
            return size_before + (threshold - error_before) * (size - size_before) / (error - error_before)
        size_before, error_before = size, error
    return size_before


def slow_part(times, relative, after):
    """A trajectory less its value at `after`, and zero before it: the part of a supply step's
    response that the DAC's filter brings."""
    times, relative = measure._check(times, relative)
    if not times[0] <= after <= times[-1]:
        raise measure.MeasureError(f"{after:.3e} s lies outside the trajectory")
    out = relative - float(np.interp(after, times, relative))
    return np.where(times >= after, out, 0.0)


def supply_figures(steps, fast, settled, phases):
    """Figures of the supply steps from the responses keyed by (step, kind), with phases keyed
    by (step, kind, part) for the whole trajectory ("") and its slow part ("_slow"): the worst
    10 mV responses and phase errors, the phase errors of the largest step each way, and the
    largest step without PERR against the offset threshold and the bare window."""
    small = [step for step in steps if abs(abs(step) - SUPPLY_SMALL_V) < 1e-6]
    if not small:
        raise measure.MeasureError(f"no {SUPPLY_SMALL_V * 1e3:g} mV step among {steps}")

    def pick(values, chosen, part=None):
        return worst({key: value for key, value in values.items()
                      if key[0] in chosen and (part is None or key[2] == part)})[1]

    figures = {"supply_fast_pct_per_10mv": pick(fast, small),
               "supply_settled_pct_per_10mv": pick(settled, small)}
    parts = ("", "_slow")
    for part in parts:
        figures[f"supply_10mv{part}_phase_ps"] = pick(phases, small, part) * 1e12
    thresholds = {"": PERR_WINDOW_S - RESET_PULSE_S, "_window": PERR_WINDOW_S}
    reach = {(part, suffix): [] for part in parts for suffix in thresholds}
    for way, sign in (("up", 1), ("down", -1)):
        ours = [step for step in steps if step * sign > 0]
        if not ours:
            continue
        figures[f"supply_{way}_mv"] = max(abs(step) for step in ours) * 1e3
        for part in parts:
            peaks = [(abs(step), pick(phases, [step], part)) for step in ours]
            figures[f"supply_{way}{part}_phase_ps"] = max(peaks)[1] * 1e12
            for suffix, threshold in thresholds.items():
                reach[(part, suffix)].append(no_perr_step(peaks, threshold))
    for (part, suffix), found in reach.items():
        figures[f"supply_no_perr{part}{suffix}_mv"] = min(found) * 1e3
    return figures


def settle_error(t, current, at, final):
    """Error of a current from its settled value at time at, as a fraction."""
    t, current = measure._check(t, current)
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"{at:.3e} s lies outside the run")
    if final <= 0:
        raise measure.MeasureError(f"settled current must be positive, not {final:g}")
    return float(np.interp(at, t, current)) / final - 1


# Runs

def run_job(job):
    """One run; a job with a fallback deck runs it once more if the first stops, and the CPU
    time of both is counted."""
    name, deck, corner, folder, output, names, *fallback = job
    try:
        text, cpu = spice.run(deck, folder / name, corner)
    except spice.SimError as exc:
        if not fallback:
            raise
        log(f"{name} stopped ({str(exc).splitlines()[-1]}), run again with the fallback deck")
        text, cpu = spice.run(fallback[0], folder / name, corner)
        cpu += getattr(exc, "cpu", 0.0)
    data = measure.read_wrdata(folder / name / output, names) if output else None
    return name, text, data, cpu


def main():
    corner = spice.corner_from_env("bias")
    folder = Path(corner["folder"])
    vdd = corner["vdd"]
    rspread, cspread = corner_spread(corner)
    started = time.time()

    jobs = [("release", release_deck(vdd), corner, folder, "release.txt",
             ["ref", "fb", "rstb", "vctrl", "up", "dn"], release_deck(vdd, RELEASE_FALLBACK)),
            ("icp", icp_deck(vdd), corner, folder, None, None)]
    restarts = {}
    for case in ("power", "restart"):
        deck, restarts[case] = settle_deck(case, vdd)
        jobs.append((f"settle_{case}", deck, corner, folder, "settle.txt", ["pmos", "nmos"],
                     with_method(deck, CARRY_FALLBACK)))
    for low, high in CARRIES:
        for start, end in ((low, high), (high, low)):
            jobs.append((f"ctr_{start}_{end}", carry_deck(start, end, vdd), corner, folder, "ctr.txt",
                         ["pmos", "nmos"], carry_deck(start, end, vdd, CARRY_FALLBACK)))
    steps = supply_steps(vdd)
    for step in steps:
        jobs.append((supply_name(step), supply_deck(vdd, step), corner, folder, "supply.txt",
                     ["pmos", "nmos"], supply_deck(vdd, step, CARRY_FALLBACK)))

    workers = max(1, min(2, int(os.environ.get("ECPLL_JOBS", "2"))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = {name: (text, data, cpu) for name, text, data, cpu in pool.map(run_job, jobs)}
    figures = {}

    # pump weights
    errors, iref_pin = icp_errors(results["icp"][0], IREF_A / rspread)
    figures["iref_pin_ua"] = iref_pin * 1e6
    (code, side), error = worst(errors)
    figures["icp_weight_error_pct"] = abs(error) * 100
    figures["icp_weight_worst_code"] = code
    log(f"icp: worst {error * 100:+.2f} % at code {code} {side}")

    # release
    figures["release_step_mv"] = release_step(results["release"][1], vdd) * 1e3

    # carries, both starve currents, NMOS read as a magnitude
    loop = kick_loop(rspread, cspread)
    glitches, kicks = {}, {}
    for low, high in CARRIES:
        for start, end in ((low, high), (high, low)):
            name = f"ctr_{start}_{end}"
            text, data, _ = results[name]
            ends = end_currents(text)
            for kind, sign, settled in (("pmos", 1, ends[0]), ("nmos", -1, ends[1])):
                current = sign * data[kind]
                glitches[(name, kind)] = excursion(data["time"], current, CTR_CHANGE_S, settled)
                times, relative = deviation(data["time"], current, CTR_CHANGE_S, CTR_RUN_S + KICK_TAIL_S)
                kicks[(name, kind)] = kick_s(times, relative, loop)
    (name, kind), glitch = worst(glitches)
    figures["ctr_glitch_pct"] = glitch * 100
    log(f"ctr_glitch: worst {glitch * 100:.3f} % in {name}, {kind}")
    (name, kind), kick = worst(kicks)
    figures["ctr_kick_ps"] = kick * 1e12
    log(f"ctr_kick: worst {kick * 1e12:.1f} ps in {name}, {kind}")

    # settling at the band search
    settles = {}
    for case, restart in restarts.items():
        text, data, _ = results[f"settle_{case}"]
        ends = end_currents(text)
        for kind, sign, settled in (("pmos", 1, ends[0]), ("nmos", -1, ends[1])):
            settles[(case, kind)] = settle_error(data["time"], sign * data[kind],
                                                 restart + SEARCH_DELAY_S, settled)
            figures[f"bias_settle_{case}_{kind}_pct"] = settles[(case, kind)] * 100
    (case, kind), error = worst(settles)
    figures["bias_settle_pct"] = abs(error) * 100

    # supply steps, as % for 10 mV more VDD and as phase error through the same loop, of the
    # whole trajectory and of its slow part
    fast, settled, phases = {}, {}, {}
    for step in steps:
        name = supply_name(step)
        text, data, _ = results[name]
        ends = end_currents(text)
        for kind, sign, end in (("pmos", 1, ends[0]), ("nmos", -1, ends[1])):
            current = sign * data[kind]
            fast[(step, kind)] = per_10mv(step_change(data["time"], current, SUPPLY_AT_S, SUPPLY_FAST_S), step)
            settled[(step, kind)] = per_10mv(step_change(data["time"], current, SUPPLY_AT_S, 0.0, end), step)
            times, relative = deviation(data["time"], current, SUPPLY_AT_S, CTR_RUN_S + KICK_TAIL_S)
            phases[(step, kind, "")] = kick_s(times, relative, loop)
            phases[(step, kind, "_slow")] = kick_s(times, slow_part(times, relative, SUPPLY_FAST_S), loop)
            log(f"{name} {kind}: {fast[(step, kind)]:+.3f} % per 10 mV at 5 ns, "
                f"{settled[(step, kind)]:+.3f} % settled, {phases[(step, kind, '')] * 1e12:.1f} ps, "
                f"slow part {phases[(step, kind, '_slow')] * 1e12:.1f} ps")
    figures.update(supply_figures(steps, fast, settled, phases))

    for name, (_, _, cpu) in results.items():
        figures[f"cpu_{name}_s"] = cpu
    figures["cpu_s"] = sum(cpu for _, _, cpu in results.values())
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, pll.ModelError, OSError) as exc:
        print(f"bias bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
