"""Block runs for the loop model: ring f(VCTRL) near each target, pump current and mismatch,
the detector's reset pulse, the ring's impulse sensitivity and the .noise runs."""

import re
from pathlib import Path

import numpy as np

import decks
import measure
import mismatch
import spice

BENCHES = Path(__file__).resolve().parent
VMID = 0.35
VCTRL_LEVELS = (0.28, 0.35, 0.42)
# VCTRL settles through 200 ohm and 1.3 pF and the ring bias follows within about 1 ns
SETTLE = 1.5e-9
# Time step limits of the ring runs, as in the ring bench: 1.5 ps at ff, and 3 ps for bands
# below SLOW_HZ at tt and ss. The detector deck keeps 1 ps at ff.
RING_STEP = {"ff": "1.5p"}
SLOW_HZ = 450e6
PFD_STEP = {"ff": "1p"}
PFD_OPTIONS = (".options method=trap\n", ".options method=trap itl1=1000 itl2=1000 rshunt=1e9\n")
# the detector run ends after the second cycle's reset pulse, which starts near 12 ns
PFD_STOP = "13n"
# Each VCTRL level of a fit run holds SETTLE, then LEVEL_PERIODS target periods read from the
# rising edges of CKR. The ring is still settling then, and the end slopes of the parabola
# through the three levels moved by 20 to 30 % for a 0.35 % error of the middle level, so the
# windows are kept as they were when the model's figures were first taken.
LEVEL_PERIODS = 3.2
# end code runs, read after END_START, when the ring has started at full swing from its .ic;
# code 31 runs near 150 MHz at ss, and 16 ns hold 2.4 of its periods
END_START = 2e-9
END_STOP = {0: 6.5e-9, 31: 18e-9}
SEEDS = 20
# supply step of the pushing run, and its ramp
SUPPLY_STEP = 0.01
SUPPLY_RAMP = 100e-12


def step_limit(corner, slow=False):
    """Largest time step of a ring run at the corner, for a band below SLOW_HZ if slow."""
    # a crossing takes its process corner's limit
    if spice.process_name(corner) in RING_STEP:
        return RING_STEP[spice.process_name(corner)]
    return "3p" if slow else "2p"


# Ring: band nearest each target and f(VCTRL) there

def ring_run(corner, folder, code, vctrl_pwl, stop, slow):
    """One transient of the bias and ring at a band code, VCTRL forced; CKR read back."""
    values = dict(decks.band_bits(code), VCTRL_PWL=vctrl_pwl, TSTOP=f"{stop:.5e}",
                  TMAX=step_limit(corner, slow),
                  RING_IC=decks.ring_ic(decks.RING_PREFIX, corner["vdd"]))
    _, cpu = decks.run_deck("model", BENCHES / "model_ring.sp", values, folder, corner)
    data = measure.read_wrdata(Path(folder) / "ring.txt", ["ckr"])
    if data["time"][-1] < 0.999 * stop:
        raise spice.SimError(f"ring run {folder} stopped at {data['time'][-1]:.3e} s")
    return data, cpu


def ckr_frequency(data, vdd, start, stop):
    """f of CKR from both edges; a window of two periods or more holds one whole period of each."""
    return series_frequency(data["time"], [data["ckr"]], vdd / 2, start, stop, periods=1)


def end_job(job):
    corner, folder, code, stop = job
    data, cpu = ring_run(corner, folder, code, f"0 {VMID} {stop:.5g} {VMID}", stop, code == 31)
    return ckr_frequency(data, corner["vdd"], END_START, stop), cpu


def end_codes(corner, folder, pool):
    """f at VMID of codes 0 and 31, for the 1/f interpolation of the band code."""
    jobs = [(corner, Path(folder) / "band00", 0, END_STOP[0]),
            (corner, Path(folder) / "band31", 31, END_STOP[31])]
    (f0, cpu0), (f31, cpu31) = pool.map(end_job, jobs)
    return f0, f31, cpu0 + cpu31


def guess_code(f0, f31, target):
    """Bank code whose period is nearest 1/target, the period taken linear in the code."""
    if not (f0 > target > f31):
        raise measure.MeasureError(f"{target / 1e6:.0f} MHz lies outside codes 0 to 31 at VMID "
                                   f"({f31 / 1e6:.1f} to {f0 / 1e6:.1f} MHz)")
    return int(np.clip(round(31 * (1 / target - 1 / f0) / (1 / f31 - 1 / f0)), 0, 31))


def hold_time(target):
    return SETTLE + LEVEL_PERIODS / target


def levels_pwl(hold, levels=VCTRL_LEVELS):
    points = []
    for k, v in enumerate(levels):
        points += [f"{k * hold + (20e-12 if k else 0):.5g}", f"{v}", f"{(k + 1) * hold:.5g}", f"{v}"]
    return " ".join(points)


def fit_job(job):
    """f at each VCTRL level of one band, one transient."""
    corner, folder, code, target = job
    hold = hold_time(target)
    data, cpu = ring_run(corner, folder, code, levels_pwl(hold), len(VCTRL_LEVELS) * hold,
                         target < SLOW_HZ)
    freqs = [series_frequency(data["time"], [data["ckr"]], corner["vdd"] / 2, k * hold + SETTLE,
                              (k + 1) * hold, edges=("rise",))
             for k in range(len(VCTRL_LEVELS))]
    return code, freqs, cpu


def nearest_band(corner, folder, pool, targets, f0, f31):
    """The band nearest each target at VMID. The interpolated code is run first; when its
    measured period points to another code, that one is run too, twice at most."""
    period_step = (1 / f31 - 1 / f0) / 31
    runs = {}
    cpu = 0.0
    wanted = {name: guess_code(f0, f31, target) for name, target in targets.items()}
    for _ in range(3):
        jobs = sorted({(code, targets[name]) for name, code in wanted.items()
                       if code not in runs})
        if not jobs:
            break
        found = pool.map(fit_job, [(corner, Path(folder) / f"fit{code:02d}", code, target)
                                   for code, target in jobs])
        for code, freqs, used in found:
            runs[code] = freqs
            cpu += used
        for name, target in targets.items():
            best = min((c for c in runs), key=lambda c: abs(runs[c][1] - target))
            shift = (1 / target - 1 / runs[best][1]) / period_step
            wanted[name] = int(np.clip(best + np.sign(shift) * (abs(shift) > 0.5), 0, 31))
    picked = {}
    for name, target in targets.items():
        code = min(runs, key=lambda c: abs(runs[c][1] - target))
        picked[name] = dict(code=code, freqs=runs[code],
                            step_pct=100 * period_step * runs[code][1])
    return picked, cpu


def kvco_per_volt(freqs, levels=VCTRL_LEVELS):
    """Kvco/f at each level from the parabola through the three points."""
    a, b, c = np.polyfit(levels, freqs, 2)
    return [float((2 * a * v + b) / np.polyval([a, b, c], v)) for v in levels]


def lock_voltage(freqs, target, levels=VCTRL_LEVELS):
    a, b, c = np.polyfit(levels, freqs, 2)
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots > 0.15) & (roots < 0.55)]
    if roots.size == 0:
        raise measure.MeasureError(f"no VCTRL in 0.15 to 0.55 V gives {target / 1e6:.0f} MHz")
    return float(roots[np.argmin(np.abs(roots - VMID))])


# Mismatch seeds

def mismatch_alters(text, instances):
    """ngspice alters giving every device a threshold offset of 25 mV/sqrt(fins) sigma."""
    lines = []
    for cell, instance in instances:
        for device, fins in mismatch.devices(text, cell, [instance]):
            lines.append(f"  alter @{device}[delvtrand] = {0.025 / np.sqrt(fins):.6g} * sgauss(0)")
    return "\n".join(lines)


# Pump

def code_bits(code):
    return {f"ICP{k}": (code >> k) & 1 for k in range(5)}


def read_columns(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise measure.MeasureError(f"cannot read {path}: {exc}") from exc
    if data.shape[1] != columns:
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data


def pump_job(job):
    """Icp of one code at each VCTRL level, its seeds at vnoise, and the pump's current noise."""
    corner, folder, code, vnoise = job
    text = (BENCHES / "model_pump.sp").read_text()
    cells = corner["netlist"] + (spice.ROOT / "blocks" / "cpump.sp").read_text() + \
        (spice.ROOT / "blocks" / "bias.sp").read_text()
    alters = mismatch_alters(cells, [("cpump", "xpump"), ("bias", "xbias")])
    step = VCTRL_LEVELS[1] - VCTRL_LEVELS[0]
    deck = spice.fill(text, dict(code_bits(code), VLOW=VCTRL_LEVELS[0], VHIGH=VCTRL_LEVELS[-1],
                                 VSTEP=f"{step:.4f}", VNOISE=f"{vnoise:.4f}", SEEDS=SEEDS, VDD=corner["vdd"],
                                 ALTERS=alters))
    _, cpu = spice.run(deck, folder, corner)
    return dict(read_pump(folder), code=code, cpu=cpu)


def read_pump(folder):
    folder = Path(folder)
    up = read_columns(folder / "up.txt", 2)
    dn = read_columns(folder / "dn.txt", 2)
    if up.shape[0] != len(VCTRL_LEVELS) or dn.shape[0] != len(VCTRL_LEVELS):
        raise measure.MeasureError(f"{folder}: pump sweep has the wrong number of points")
    source, sink = up[:, 1], -dn[:, 1]
    if np.any(source <= 0) or np.any(sink <= 0):
        raise measure.MeasureError(f"{folder}: pump current of the wrong sign")
    seeds_up = read_columns(folder / "seeds_up.txt", 2)[:, 1]
    seeds_dn = -read_columns(folder / "seeds_dn.txt", 2)[:, 1]
    if seeds_up.size != SEEDS or seeds_dn.size != SEEDS:
        raise measure.MeasureError(f"{folder}: {seeds_up.size} seeds read, {SEEDS} expected")
    noise = read_columns(folder / "noise.txt", 2)
    return dict(source=source, sink=sink, seeds_up=seeds_up, seeds_dn=seeds_dn,
                noise_f=noise[:, 0], noise_a=noise[:, 1])


# Detector reset pulse

def reset_pulse(corner, folder):
    """UP and DN widths at zero offset, from the detector's own deck."""
    deck = spice.fill((BENCHES / "pfd_tb.sp").read_text(),
                      dict(OFFSETS="0", STOP=PFD_STOP, STEP=PFD_STEP.get(spice.process_name(corner), "2p")))
    try:
        _, cpu = spice.run(deck, folder, corner)
    except spice.SimError as exc:
        # At ss and -40 C the operating point fails on REF, as it did in the window deck, so
        # the run is made once more with that deck's iteration limits and node shunt.
        if PFD_OPTIONS[0] not in deck:
            raise spice.SimError("pfd_tb.sp no longer holds its .options line") from exc
        _, cpu = spice.run(deck.replace(PFD_OPTIONS[0], PFD_OPTIONS[1]), folder, corner)
        cpu += getattr(exc, "cpu", 0.0)
    return read_reset_pulse(folder, corner["vdd"]), cpu


def read_reset_pulse(folder, vdd):
    data = measure.read_wrdata(Path(folder) / "out_0", ["ref", "fb", "up", "upb", "dn", "dnb",
                                                        "perr", "ipfd"])
    widths = []
    for name in ("up", "dn"):
        t, v = data["time"], data[name]
        rise = measure.crossings(t, v, vdd / 2, "rise")
        fall = measure.crossings(t, v, vdd / 2, "fall")
        rise = rise[rise > 11e-9]
        if rise.size < 1:
            raise measure.MeasureError(f"no {name} pulse in the second cycle")
        after = fall[fall > rise[0]]
        if after.size < 1:
            raise measure.MeasureError(f"{name} pulse does not end")
        widths.append(float(after[0] - rise[0]))
    return widths


# Ring with its inner nodes brought out

PROBED = ("R0", "R8", "VBP", "VBN")


def ring_probe_text():
    """The ring block renamed ring_probe with R0, R8, VBP and VBN added to its ports."""
    text = (spice.ROOT / "blocks" / "ring.sp").read_text()
    header = re.search(r"^\.subckt\s+ring\s+(.*)$", text, re.M | re.I)
    if not header:
        raise spice.SimError("blocks/ring.sp holds no subckt ring")
    body = text[header.end():]
    for node in PROBED:
        if not re.search(rf"\s{node}(\s|$)", body, re.M):
            raise spice.SimError(f"the ring has no node {node} to probe")
    text = text[:header.start()] + f".subckt ring_probe {header.group(1)} {' '.join(PROBED)}" + body
    return re.sub(r"^\.ends\s+ring\s*$", ".ends ring_probe", text, flags=re.M | re.I)


def kick_pwl(times, charge, width=10e-12, edge=2e-12):
    current = charge / (width + edge)
    points = [(0.0, 0.0)]
    for t in times:
        points += [(t, 0.0), (t + edge, current), (t + edge + width, current),
                   (t + 2 * edge + width, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def kick_times(period, kicks, spacing):
    start = SETTLE + 4 * period
    times = [start + k * spacing * period for k in range(kicks)]
    return times, times[-1] + 3 * period


def supply_step_times(last_kick, period):
    """Window before the supply step, the step, and the window after it settles."""
    before = (last_kick + 1.25 * period, last_kick + 4.5 * period)
    step = before[1]
    after = (step + SUPPLY_RAMP + SETTLE, step + SUPPLY_RAMP + SETTLE + 3.2 * period)
    return before, step, after


def isf_run(corner, folder, code, vctrl, period, kicks, charge, spacing=2.25):
    """One transient of the ring at code and VCTRL with `kicks` charge kicks on node R0, then
    the supply of the bias and the ring stepped down by SUPPLY_STEP."""
    times, _ = kick_times(period, kicks, spacing)
    before, step, after = supply_step_times(times[-1], period)
    stop = after[1] + 0.1 * period
    values = dict(decks.band_bits(code), RING_PROBE=ring_probe_text(), VCTRL=f"{vctrl:.5f}",
                  KICKS=kick_pwl(times, charge), TSTOP=f"{stop:.5e}", TMAX=step_limit(corner),
                  TSUPPLY=f"{step:.5e}", TSUPPLY_END=f"{step + SUPPLY_RAMP:.5e}",
                  DVDD=f"{SUPPLY_STEP:g}")
    deck = spice.fill((BENCHES / "model_isf.sp").read_text(), values)
    _, cpu = spice.run(deck, folder, corner)
    data = measure.read_wrdata(Path(folder) / "isf.txt", ["r0", "r8"])
    if data["time"][-1] < 0.999 * stop:
        raise spice.SimError(f"ISF run stopped at {data['time'][-1]:.3e} s")
    return data, np.array(times), dict(before=before, after=after), cpu


def series_frequency(t, signals, level, start, stop, periods=2, edges=("rise", "fall")):
    """Mean frequency over a window from the crossings of every signal, each series taken from
    its own first to last edge, which must span `periods` at least."""
    rates = []
    for v in signals:
        for edge in edges:
            times = measure.crossings(t, v, level, edge)
            times = times[(times >= start) & (times <= stop)]
            if times.size < periods + 1:
                raise measure.MeasureError(f"fewer than {periods} periods of {edge} edges "
                                           f"between {start:.3e} and {stop:.3e} s")
            rates.append((times.size - 1) / (times[-1] - times[0]))
    return float(np.mean(rates))


def supply_pushing(data, windows, vdd, step=None):
    """Relative change of f per volt of supply, from the windows before and after a step
    down of the supply by `step` volts. Positive when f rises with the supply."""
    step = SUPPLY_STEP if step is None else step
    if step <= 0:
        raise measure.MeasureError("the supply step must be a positive drop")
    signals = [data["r0"], data["r8"]]
    before = series_frequency(data["time"], signals, vdd / 2, *windows["before"])
    after = series_frequency(data["time"], signals, vdd / 2, *windows["after"])
    return (before - after) / before / step


# a stage draws milliamperes; ngspice's false operating points carry 1e9 A and more
STAGE_CURRENT_LIMIT_A = 1.0
STAGE_OP_TRIES = 3
STAGE_NUDGE_V = 1e-4


def false_operating_points(text, count):
    """Indices of the cycle points whose operating point in the stage noise deck is false:
    the sensed current printed before each noise analysis beyond any a stage can draw."""
    currents = [float(m) for m in re.findall(r"^vout#branch\s*=\s*(\S+)", text, re.M)]
    if len(currents) != count:
        raise measure.MeasureError(f"{len(currents)} stage operating points printed, {count} expected")
    # written so that a current that is not a number counts as false too
    return [k for k, i in enumerate(currents) if not abs(i) <= STAGE_CURRENT_LIMIT_A]


def ring_noise_run(corner, folder, code, vctrl, points):
    """Bias noise of both lines as one output referred to VCTRL, from the ring at code and
    VCTRL; then one stage with the bias lines held at that operating point, its input and
    output held at each point of the cycle: the short-circuit current noise of a stage."""
    folder = Path(folder)
    values = dict(decks.band_bits(code), RING_PROBE=ring_probe_text(), VCTRL=f"{vctrl:.5f}")
    _, cpu_bias = spice.run(spice.fill((BENCHES / "model_ringnoise.sp").read_text(), values),
                            folder / "bias", corner)
    gains = read_bias_gains(folder / "bias" / "bias_gains.txt")
    bias = read_columns(folder / "bias" / "bias.txt", 2)
    if np.any(bias[:, 1] <= 0):
        raise measure.MeasureError(f"{folder}: bias noise not positive")
    vbp, vbn = read_bias_op(folder / "bias" / "bias_op.txt", corner["vdd"])

    # ngspice reads "a -b" in a list as a difference, so the sub-millivolt overshoots below
    # ground are clipped to 0
    nudged = [(max(v, 0.0), max(w, 0.0)) for v, w in points]
    cpu_stage = 0.0
    for attempt in range(STAGE_OP_TRIES):
        values = dict(decks.band_bits(code), VBP=f"{vbp:.6f}", VBN=f"{vbn:.6f}",
                      VIN=" ".join(f"{v:.5f}" for v, _ in nudged),
                      VOUT=" ".join(f"{w:.5f}" for _, w in nudged))
        (folder / "stage" / "stage.txt").unlink(missing_ok=True)
        text, cpu = spice.run(spice.fill((BENCHES / "model_stage.sp").read_text(), values),
                              folder / "stage", corner)
        cpu_stage += cpu
        bad = false_operating_points(text, len(points))
        if not bad:
            break
        if attempt == STAGE_OP_TRIES - 1:
            raise spice.SimError(f"{folder}: no operating point of the stage at points {bad}")
        # ngspice can settle on a false operating point at some exact levels; 0.1 mV moves
        # the point off it and leaves the noise as it is
        nudged = [(v + STAGE_NUDGE_V, w + STAGE_NUDGE_V) if k in bad else (v, w)
                  for k, (v, w) in enumerate(nudged)]
    stage = read_columns(folder / "stage" / "stage.txt", 2)
    rows = bias.shape[0]
    if stage.shape[0] != rows * len(points):
        raise measure.MeasureError(f"{folder}: {stage.shape[0]} stage noise rows, "
                                   f"{rows * len(points)} expected")
    return dict(f=bias[:, 0], bias=bias[:, 1], gains=gains,
                stage=stage[:, 1].reshape(len(points), rows)), cpu_bias + cpu_stage


def read_bias_op(path, vdd):
    """VBP and VBN at the operating point of the noise deck."""
    row = read_columns(path, 4)
    if row.shape[0] != 1:
        raise measure.MeasureError(f"{path}: {row.shape[0]} rows, one expected")
    vbp, vbn = row[0, 1], row[0, 3]
    if not (0 < vbp < vdd and 0 < vbn < vdd):
        raise measure.MeasureError(f"{path}: bias lines outside the supply (VBP {vbp:.3f} V, "
                                   f"VBN {vbn:.3f} V)")
    return float(vbp), float(vbn)


def read_bias_gains(path):
    """Each line's gain on the stage current and its transfer from VCTRL, from the noise deck.

    The deck writes (scale, value) pairs: PMOS current, its relative gain per volt of VBP,
    NMOS current, its relative gain per volt of VBN, then VBP and VBN per volt of VCTRL.
    A rise of VCTRL must raise both parts of the stage current, or the two lines would
    cancel in the combined output."""
    row = read_columns(path, 12)
    if row.shape[0] != 1:
        raise measure.MeasureError(f"{path}: {row.shape[0]} rows, one expected")
    ip, kp, i_n, kn, hvbp, hvbn = row[0, 1::2]
    gains = dict(kp=kp, kn=kn, part_p=0.5 * kp * hvbp, part_n=0.5 * kn * hvbn)
    if not (kp < 0 < kn):
        raise measure.MeasureError(f"{path}: stage current gains of the wrong sign "
                                   f"(VBP {kp:.3g} /V, VBN {kn:.3g} /V)")
    if not (gains["part_p"] > 0 and gains["part_n"] > 0):
        raise measure.MeasureError(f"{path}: a line moves the stage current against VCTRL "
                                   f"(PMOS {gains['part_p']:.3g} /V, NMOS {gains['part_n']:.3g} /V)")
    return gains


def filter_noise(corner, folder):
    """Norton current noise of the filter at VCTRL (the resistor's thermal noise)."""
    _, cpu = spice.run((BENCHES / "model_filter.sp").read_text(), folder, corner)
    data = read_columns(Path(folder) / "filter.txt", 2)
    return data[:, 0], data[:, 1], cpu
