"""Waveform measurements shared by the benches: crossings, frequency, phase error, lock and power."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be 1-D and of equal length")
    if t.size < 3:
        raise MeasureError("fewer than three samples")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("signal holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, periods=None, after=0.0):
    """Mean frequency from rising crossings after time `after`, over the last `periods` periods."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= after]
    if periods is not None:
        edges = edges[-(periods + 1):]
        if edges.size < periods + 1:
            raise MeasureError(f"only {max(edges.size - 1, 0)} whole periods, {periods} wanted")
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Feedback edge time minus the nearest reference edge, one value for each reference edge.

    Positive means the feedback lags the reference. A reference edge with no feedback edge
    within half a reference period on either side has no partner and raises."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 1:
        raise MeasureError("need at least two reference edges and one feedback edge")
    half = 0.5 * float(np.median(np.diff(ref)))
    out = []
    for r in ref:
        k = int(np.argmin(np.abs(fb - r)))
        if abs(fb[k] - r) > half:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {r:.4e} s")
        out.append(fb[k] - r)
    return np.array(out)


def cycle_slips(ref_edges, fb_edges):
    """Reference periods that hold other than exactly one feedback edge."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2:
        raise MeasureError("need at least two reference edges")
    counts = np.histogram(fb, bins=ref)[0]
    return int(np.count_nonzero(counts != 1))


def lock_decision(ref_edges, fb_edges, window_cycles=20, max_error_s=50e-12):
    """Locked when the last window_cycles reference cycles each have |phase error| under max_error_s
    and exactly one feedback edge. Returns (locked, worst error over the window in s)."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < window_cycles + 1:
        raise MeasureError(f"only {ref.size} reference edges, {window_cycles + 1} needed")
    tail = ref[-(window_cycles + 1):]
    fb = np.asarray(fb_edges, dtype=float)
    half = 0.5 * float(np.median(np.diff(tail)))
    fb_tail = fb[(fb >= tail[0] - half) & (fb < tail[-1] + half)]
    slips = cycle_slips(np.append(tail - half, tail[-1] + half), fb_tail)
    if slips:
        return False, float("inf")
    worst = float(np.max(np.abs(phase_errors(tail, fb_tail))))
    return worst < max_error_s, worst


def count_per_cycle(ref_edges, ck_edges):
    """Clock edges inside each reference period."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2:
        raise MeasureError("need at least two reference edges")
    return np.histogram(np.asarray(ck_edges, dtype=float), bins=ref)[0]


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; current is positive into the circuit."""
    t, i = _check(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run")
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return vdd * np.trapezoid(iw, tw) / (stop - start)


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one or more vectors on a common time axis.

    wrdata writes a time column before each vector; all must agree."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasureError(f"cannot read {path}: {exc}") from exc
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, {2 * len(names)} expected for {names}")
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], data[:, 0], rtol=0, atol=1e-18):
            raise MeasureError(f"{path}: time columns differ")
    # ngspice writes a time point twice at some breakpoints; the later copy is kept
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    t = data[:, 0]
    out = {"time": t}
    for k, name in enumerate(names):
        out[name] = data[:, 2 * k + 1]
    _check(t, out[names[0]])
    return out


def detector_errors(ref_edges, fb_edges):
    """Phase error at the detector, reference edge time minus feedback edge time, at each
    reference edge (the opposite sign of phase_errors)."""
    return -phase_errors(ref_edges, fb_edges)


def step_deviation_pct(times, measured, modelled, step):
    """Largest |measured - modelled| over the samples, in percent of the step."""
    times = np.asarray(times, dtype=float)
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if times.ndim != 1 or times.size < 2:
        raise MeasureError("need at least two sample times")
    if measured.shape != times.shape or modelled.shape != times.shape:
        raise MeasureError(f"{times.size} times, {measured.size} measured and {modelled.size} "
                           "modelled samples")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasureError("a response holds NaN or infinite samples")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"step must be finite and non-zero, not {step}")
    return float(np.max(np.abs(measured - modelled)) / abs(step) * 100)


def step_response_at_edges(ref_edges, error, window, skip_first=True):
    """Times after the first stepped reference edge and the error there, over window seconds.

    The first edge carries the applied step alone and is left out by default, because a
    step applied at t = 0 has no single value there."""
    ref = np.asarray(ref_edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if ref.shape != error.shape or ref.size < 3:
        raise MeasureError("need an error at each of at least three reference edges")
    times = ref - ref[0]
    keep = times <= window * (1 + 1e-9)
    if skip_first:
        keep[0] = False
    if times[keep].size < 2:
        raise MeasureError(f"fewer than two reference edges within {window:.3e} s of the step")
    if times[-1] < window * (1 - 1e-3) - float(np.median(np.diff(ref))):
        raise MeasureError(f"the run covers {times[-1]:.3e} s after the step, {window:.3e} s wanted")
    return times[keep], error[keep]


def pulse_widths(t, v, level, starts, span):
    """Width of the high pulse of v that rises within span after each start time, 0 where none
    rises. A pulse still high at the end of the run raises."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    widths = []
    for start in np.asarray(starts, dtype=float):
        inside = rises[(rises >= start) & (rises < start + span)]
        if inside.size == 0:
            widths.append(0.0)
            continue
        after = falls[falls > inside[0]]
        if after.size == 0:
            raise MeasureError(f"the pulse rising at {inside[0]:.4e} s never falls")
        widths.append(float(after[0] - inside[0]))
    return np.array(widths)


def window_threshold(widths, flags):
    """Pulse widths either side of a flag's threshold: the longest width that left the flag
    clear and the shortest that set it. Raises unless both occur and every clear width is
    shorter than every set width."""
    widths = np.asarray(widths, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    if widths.shape != flags.shape or widths.size == 0:
        raise MeasureError("need a flag for each pulse width")
    clear, set_ = widths[~flags], widths[flags]
    if clear.size == 0 or set_.size == 0:
        raise MeasureError("the widths do not bracket the threshold")
    if clear.max() >= set_.min():
        raise MeasureError(f"the flag is not monotonic in width: clear at {clear.max():.4e} s, "
                           f"set at {set_.min():.4e} s")
    return float(clear.max()), float(set_.min())


def figure_lines(figures, spec=".4f"):
    """The bench's output lines, `name = value`, once every figure is a finite number."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return [f"{name} = {value:{spec}}" for name, value in figures.items()]
