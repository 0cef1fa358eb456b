#!/usr/bin/env python3
"""Figures from the wrdata files of the development decks: python3 design/devmeasure.py MEASURE FILE ... [options]"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import measure  # noqa: E402
import spice  # noqa: E402

MeasureError = measure.MeasureError

# vectors in the order each deck's wrdata line writes them
DECKS = {
    "combiner_tb": ["ckc", "ivddc", "t0", "t1", "e0", "m0", "j"],
    "combiner_mc": ["ckc"] + [f"t{k}" for k in range(9)],
    "outbuf_tb": ["ckc", "clkout", "clkoutb", "dhi", "clken", "ref", "ft", "fc", "ivdd"],
    "outbuf_trim": ["ckc", "clkout", "clkoutb", "x1", "x2", "ivdd"],
    "vwin_tb": ["ref", "vctrl", "vhi", "vlo", "ivvw", "ikick"],
    "vwin_dc": ["hd", "ld"],
    "divider_tb": ["ck", "rstb", "fb", "idiv"],
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A float with an optional SPICE scale letter (2n, 0.5p)."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)\s*", text)
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_of(path):
    stem = Path(path).stem
    if stem.startswith("mcseed"):
        return "combiner_mc"
    if stem in DECKS:
        return stem
    raise MeasureError(f"{path}: no deck writes a file of this name (known: {', '.join(sorted(DECKS))}, mcseedN)")


def load(path, deck=None, until=None):
    """Every vector of one wrdata file by name. Raises on a missing file, a wrong column count,
    a sample that is not finite, or a run that ends before `until`."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    names = DECKS[deck] if deck else DECKS[deck_of(path)]
    data = measure.read_wrdata(path, names)
    for name in names:
        if not np.all(np.isfinite(data[name])):
            raise MeasureError(f"{path}: {name} holds NaN or infinite samples")
    if until is not None and data["time"][-1] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {data['time'][-1]:.4e} s, before {until:.4e} s")
    return data


def signal(data, name, minus=None):
    if name not in data:
        raise MeasureError(f"no vector {name!r} (the file has {', '.join(k for k in data if k != 'time')})")
    if minus is None:
        return data[name]
    return signal(data, name) - signal(data, minus)


def window(t, start=None, stop=None, span=None):
    """[start, stop] inside the run; span counts back from stop."""
    stop = t[-1] if stop is None else stop
    if span is not None:
        if start is not None:
            raise MeasureError("give start or span, not both")
        start = stop - span
    start = t[0] if start is None else start
    if not (t[0] <= start < stop <= t[-1] * (1 + 1e-9)):
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the run ({t[0]:.4e} to {t[-1]:.4e} s)")
    return start, min(stop, t[-1])


def last_periods(t, clock, level, periods, start, stop):
    """Start and stop of the last `periods` whole periods of clock (rising edges) within [start, stop]."""
    rises = measure.crossings(t, clock, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < periods + 1:
        raise MeasureError(f"only {max(rises.size - 1, 0)} whole periods in the window, {periods} wanted")
    return rises[-(periods + 1)], rises[-1]


def duty(t, v, level, start, stop):
    """Mean high time over mean period, over the whole periods that start at a rising edge in the window."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {begin:.4e} s")
        high.append(inside[0] - begin)
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    return dict(duty_pct=100 * float(np.sum(high)) / (rises[-1] - rises[0]), period_ps=period * 1e12,
                frequency_ghz=1e-9 / period, periods=rises.size - 1)


def delays(t, source, target, level, start, stop, source_edge="rise", target_edge="rise", within=None):
    """Time from each source edge in the window to the next target edge, where one follows within
    `within` (default: before the next source edge of the same kind)."""
    starts = measure.crossings(t, source, level, source_edge)
    if target_edge == "any":
        ends = np.sort(np.concatenate((measure.crossings(t, target, level, "rise"),
                                       measure.crossings(t, target, level, "fall"))))
    else:
        ends = measure.crossings(t, target, level, target_edge)
    out = []
    for k, begin in enumerate(starts):
        if not start <= begin <= stop:
            continue
        limit = begin + within if within is not None else (starts[k + 1] if k + 1 < starts.size else stop)
        after = ends[(ends > begin) & (ends <= limit)]
        if after.size:
            out.append(after[0] - begin)
    if not out:
        raise MeasureError("no target edge follows a source edge in the window")
    return np.array(out)


def edge_times(t, v, low, high, start, stop):
    """20 to 80 % rise and fall times (levels given in volts), each from the crossing of the
    far level back to the last crossing of the near level before it."""
    out = {}
    for edge, first, last in (("rise", low, high), ("fall", high, low)):
        ends = measure.crossings(t, v, last, edge)
        begins = measure.crossings(t, v, first, edge)
        times = []
        for end in ends[(ends >= start) & (ends <= stop)]:
            before = begins[begins < end]
            if before.size and before[-1] >= start:
                times.append(end - before[-1])
        if not times:
            raise MeasureError(f"no whole {edge} edge in the window")
        out[edge] = np.array(times)
    return out


def spacing_errors(t, v, level, frequency, start, stop):
    """Spacing of successive rising edges in the window less 1/frequency."""
    rises = measure.crossings(t, v, level, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise MeasureError("fewer than three rising edges in the window")
    return np.diff(rises) - 1.0 / frequency


def path_delays(t, taps, out, level, start, stop):
    """Delay of each tap's path, from its rising edges in the window to the next rising edge of
    out, in firing order (sorted by the first tap edge in the window)."""
    ends = measure.crossings(t, out, level, "rise")
    firsts, means = [], []
    for tap in taps:
        rises = measure.crossings(t, tap, level, "rise")
        rises = rises[(rises >= start) & (rises <= stop)]
        found = []
        for begin in rises:
            after = ends[ends > begin]
            if after.size:
                found.append(after[0] - begin)
        if not found:
            raise MeasureError("a tap has no rising edge followed by an output edge in the window")
        firsts.append(rises[0])
        means.append(np.mean(found))
    order = np.argsort(firsts)
    return np.array(means)[order]


def mismatch(paths_by_seed, spacings_by_seed):
    """Spread over seeds: sigma of the path delays, each about the mean of its own seed (a shift
    common to every path of a seed moves no spacing), and the spacing errors of every seed."""
    deviations, dof = [], 0
    for paths in paths_by_seed:
        paths = np.asarray(paths, dtype=float)
        if paths.size < 2 or not np.all(np.isfinite(paths)):
            raise MeasureError("each seed needs at least two finite path delays")
        deviations.append(paths - paths.mean())
        dof += paths.size - 1
    if len(deviations) < 2 or len(spacings_by_seed) != len(deviations):
        raise MeasureError("the spread needs at least two seeds, each with its path delays and spacings")
    deviations = np.concatenate(deviations)
    spacing = np.concatenate([np.asarray(x, dtype=float) for x in spacings_by_seed])
    if spacing.size == 0 or not np.all(np.isfinite(spacing)):
        raise MeasureError("no finite spacing errors")
    worst = spacing[np.argmax(np.abs(spacing))]
    return dict(path_sigma_ps=np.sqrt(np.sum(deviations ** 2) / dof) * 1e12,
                spacing_error_rms_ps=np.sqrt(np.mean(spacing ** 2)) * 1e12,
                spacing_error_worst_ps=worst * 1e12, paths=deviations.size, spacings=spacing.size,
                seeds=len(paths_by_seed))


def ripple(t, v, start, stop):
    """Peak-to-peak of what is left after a quadratic fit over the window (the slow settling)."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("fewer than ten samples in the window")
    x = t[inside] - start
    residual = v[inside] - np.polyval(np.polyfit(x, v[inside], 2), x)
    return float(residual.max() - residual.min())


def mean_value(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vw, tw) / (stop - start))


def peak(t, v, start, stop):
    """The sample of largest magnitude in the window, with its sign."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise MeasureError("no sample in the window")
    values = v[inside]
    return float(values[np.argmax(np.abs(values))])


def pulses(t, v, vdd, start, stop):
    """High pulses in the window that cross 10, 50 and 90 % of vdd on both edges, and their 50 % widths."""
    rise10, rise90 = measure.crossings(t, v, 0.1 * vdd, "rise"), measure.crossings(t, v, 0.9 * vdd, "rise")
    fall90, fall10 = measure.crossings(t, v, 0.9 * vdd, "fall"), measure.crossings(t, v, 0.1 * vdd, "fall")
    rise50 = measure.crossings(t, v, 0.5 * vdd, "rise")
    fall50 = measure.crossings(t, v, 0.5 * vdd, "fall")
    rise50 = rise50[(rise50 >= start) & (rise50 <= stop)]
    widths, ends, full = [], [], 0
    for begin in rise50:
        after = fall50[fall50 > begin]
        if after.size == 0:
            raise MeasureError(f"the pulse rising at {begin:.4e} s never falls")
        end = after[0]
        reached = (np.any((rise10 < begin) & (rise10 > begin - 1e-9))
                   and np.any((rise90 > begin) & (rise90 < end))
                   and np.any((fall90 > begin) & (fall90 < end))
                   and np.any((fall10 > end) & (fall10 < end + 1e-9)))
        full += int(reached)
        widths.append(end - begin)
        ends.append(end)
    if not widths:
        raise MeasureError("no pulse in the window")
    return dict(first_rise_ns=rise50[0] * 1e9, last_fall_ns=ends[-1] * 1e9, pulses=len(widths), full_swing=full,
                widths_ps=np.array(widths) * 1e12)


def division(t, ck, rstb, fb, vdd, start, stop):
    """CK rising edges from each release (RSTB rising) to the first FB rising edge, CK edges in
    each FB period while RSTB is high, and FB rising edges while RSTB is held low after its
    first two CK edges, counted in the window."""
    level = vdd / 2
    ck_up = measure.crossings(t, ck, level, "rise")
    fb_up = measure.crossings(t, fb, level, "rise")
    releases = measure.crossings(t, rstb, level, "rise")
    holds = measure.crossings(t, rstb, level, "fall")
    releases = releases[(releases >= start) & (releases <= stop)]
    if releases.size == 0:
        raise MeasureError("no release in the window")
    firsts, periods, delays_ = [], [], []
    for k, release in enumerate(releases):
        end = min([stop] + [h for h in holds if h > release])
        edges = fb_up[(fb_up > release) & (fb_up <= end)]
        if edges.size < 2:
            raise MeasureError(f"fewer than two FB edges after the release at {release:.4e} s")
        firsts.append(np.count_nonzero((ck_up > release) & (ck_up <= edges[0])))
        periods += [np.count_nonzero((ck_up > a) & (ck_up <= b)) for a, b in zip(edges[:-1], edges[1:])]
        delays_ += [edge - ck_up[ck_up < edge][-1] for edge in edges]
    held = 0
    for hold in holds[(holds >= start) & (holds <= stop)]:
        following = releases[releases > hold]
        after = ck_up[ck_up > hold]
        if after.size < 2:
            raise MeasureError(f"the reset at {hold:.4e} s holds fewer than two CK edges")
        end = following[0] if following.size else stop
        held += np.count_nonzero((fb_up > after[1]) & (fb_up < end))
    return dict(releases=releases.size, first_edges_min=min(firsts), first_edges_max=max(firsts),
                ratio_min=min(periods), ratio_max=max(periods), fb_periods=len(periods),
                fb_during_reset=held, fb_delay_max_ps=max(delays_) * 1e12)


def report(figures):
    for name, value in figures.items():
        if isinstance(value, np.ndarray):
            print(f"{name} = " + " ".join(f"{x:.5g}" for x in value))
        else:
            print(f"{name} = {value:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=["duty", "delay", "edges", "power", "spacing", "mismatch",
                                            "sample", "ripple", "mean", "peak", "pulses", "divide"])
    parser.add_argument("files", nargs="+", help="wrdata files (several only for mismatch, one per seed)")
    parser.add_argument("--deck", choices=sorted(DECKS), help="deck that wrote the files (default: from the name)")
    level = parser.add_mutually_exclusive_group(required=True)
    level.add_argument("--corner", choices=sorted([*spice.CORNERS, *spice.CROSSINGS]),
                       help="supply from the corner table")
    level.add_argument("--vdd", type=number)
    parser.add_argument("--signal", help="vector measured (for delay, the source)")
    parser.add_argument("--minus", help="vector subtracted from the signal")
    parser.add_argument("--to", help="target vector of a delay, output of the mismatch paths")
    parser.add_argument("--edge", default="rise", choices=["rise", "fall"], help="source edge of a delay")
    parser.add_argument("--to-edge", default="rise", choices=["rise", "fall", "any"])
    parser.add_argument("--within", type=number, help="longest delay counted")
    parser.add_argument("--taps", help="comma-separated tap vectors of the mismatch paths")
    parser.add_argument("--frequency", type=number, help="nominal edge rate of a spacing or of the mismatch output")
    parser.add_argument("--at", help="comma-separated sample times")
    parser.add_argument("--start", type=number)
    parser.add_argument("--stop", type=number)
    parser.add_argument("--span", type=number, help="window length back from stop")
    parser.add_argument("--periods", type=int, help="last whole periods of --clock in the window")
    parser.add_argument("--clock", help="clock that sets --periods (default: the signal)")
    parser.add_argument("--until", type=number, help="time the run must reach")
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else spice.corner_table(args.corner)["vdd"]
    try:
        if args.measure != "mismatch" and len(args.files) != 1:
            raise MeasureError(f"{args.measure} takes one file")
        runs = [load(path, args.deck, args.until) for path in args.files]
        data = runs[0]
        t = data["time"]
        start, stop = window(t, args.start, args.stop, args.span)
        if args.periods is not None:
            clock = signal(data, args.clock or args.signal)
            start, stop = last_periods(t, clock, vdd / 2, args.periods, start, stop)
        figures = measure_one(args, runs, vdd, start, stop)
    except MeasureError as exc:
        print(f"devmeasure: {exc}", file=sys.stderr)
        return 1
    print(f"window = {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    report(figures)
    return 0


def need(value, option):
    if value is None:
        raise MeasureError(f"this measure needs {option}")
    return value


def measure_one(args, runs, vdd, start, stop):
    data = runs[0]
    t = data["time"]
    name = args.measure
    if name == "mismatch":
        taps = need(args.taps, "--taps").split(",")
        out = need(args.to, "--to")
        frequency = need(args.frequency, "--frequency")
        paths = [path_delays(run["time"], [signal(run, tap) for tap in taps], signal(run, out),
                             vdd / 2, start, stop) for run in runs]
        spacings = [spacing_errors(run["time"], signal(run, out), vdd / 2, frequency, start, stop) for run in runs]
        return mismatch(paths, spacings)
    if name == "divide":
        return division(t, signal(data, "ck"), signal(data, "rstb"), signal(data, "fb"), vdd, start, stop)
    v = signal(data, need(args.signal, "--signal"), args.minus)
    if name == "duty":
        return duty(t, v, vdd / 2, start, stop)
    if name == "delay":
        found = delays(t, v, signal(data, need(args.to, "--to")), vdd / 2, start, stop,
                       args.edge, args.to_edge, args.within)
        return dict(delay_ps=found.mean() * 1e12, delay_min_ps=found.min() * 1e12,
                    delay_max_ps=found.max() * 1e12, edges=found.size)
    if name == "edges":
        found = edge_times(t, v, 0.2 * vdd, 0.8 * vdd, start, stop)
        return dict(rise_ps=found["rise"].mean() * 1e12, fall_ps=found["fall"].mean() * 1e12,
                    rises=found["rise"].size, falls=found["fall"].size)
    if name == "power":
        # wrdata gives the current of a supply source flowing into its + node, so the block draws -i
        return dict(power_uw=measure.average_power(t, -v, vdd, start, stop) * 1e6)
    if name == "spacing":
        errors = spacing_errors(t, v, vdd / 2, need(args.frequency, "--frequency"), start, stop)
        return dict(spacing_error_worst_ps=errors[np.argmax(np.abs(errors))] * 1e12,
                    spacing_error_rms_ps=np.sqrt(np.mean(errors ** 2)) * 1e12, spacings=errors.size)
    if name == "sample":
        times = [number(x) for x in need(args.at, "--at").split(",")]
        if min(times) < t[0] or max(times) > t[-1]:
            raise MeasureError("a sample time lies outside the run")
        return {f"mv_at_{x * 1e9:g}ns": np.interp(x, t, v) * 1e3 for x in times}
    if name == "ripple":
        return dict(ripple_pp_mv=ripple(t, v, start, stop) * 1e3)
    if name == "mean":
        value = mean_value(t, v, start, stop)
        return dict(mean_mv=value * 1e3, mean_pct_vdd=100 * value / vdd)
    if name == "peak":
        return dict(peak_mv=peak(t, v, start, stop) * 1e3)
    return pulses(t, v, vdd, start, stop)


if __name__ == "__main__":
    sys.exit(main())
