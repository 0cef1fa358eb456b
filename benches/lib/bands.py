"""Band figures of the ring: cover, overlap, reach from VMID and oscillator gain."""

import numpy as np

VLOW, VMID, VHIGH = 0.20, 0.35, 0.50


class BandError(ValueError):
    pass


def table(f020, f035, f050):
    """Check a band table (one entry per code, code 0 first) and return it as float arrays."""
    columns = [np.asarray(f, dtype=float) for f in (f020, f035, f050)]
    sizes = {c.shape for c in columns}
    if len(sizes) != 1 or columns[0].ndim != 1:
        raise BandError("band columns must be 1-D and of equal length")
    if columns[0].size < 2:
        raise BandError("need at least two bands")
    for c in columns:
        if not np.all(np.isfinite(c)) or np.any(c <= 0):
            raise BandError("band frequencies must be finite and positive")
    return columns


def cover_pct(f020, f035, f050, target):
    """Margin of the best band around target, in percent of target (>= 0 means covered)."""
    low, _, high = table(f020, f035, f050)
    margin = np.minimum(high - target, target - low) / target * 100
    return float(np.max(margin))


def overlap_pct(f020, f050):
    """Worst overlap of adjacent bands, in percent of the step between them, the step being the
    mean of the steps at the two VCTRL limits (the table holds VMID only near the targets)."""
    low, high = table_limits(f020, f050)
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    step = (np.abs(np.diff(low)) + np.abs(np.diff(high))) / 2
    if np.any(step == 0):
        raise BandError("two adjacent bands have the same frequencies at both limits")
    return float(np.min(overlap / step * 100))


def table_limits(f020, f050):
    """Check the two limit columns of a band table and return them as float arrays."""
    low, _, high = table(f020, f020, f050)
    if np.any(high <= low):
        raise BandError("every band must run faster at the upper VCTRL limit")
    return low, high


def mid_estimate(f020, f050):
    """Estimated VMID frequency of each band: the geometric mean of its two limits, within
    0.47 % of the measured VMID over 32 bands at tt, ss and ff (clean-clone sign-off run of
    e7be30b), against steps of 2.2 to 5.6 % between adjacent bands."""
    low, high = table_limits(f020, f050)
    return np.sqrt(low * high)


def local_step_pct(f035, code):
    """Larger step from band code to its neighbours, in percent of its own VMID frequency."""
    mid = np.asarray(f035, dtype=float)
    steps = [abs(mid[code] - mid[k]) for k in (code - 1, code + 1) if 0 <= k < mid.size]
    return max(steps) / mid[code] * 100


def reach_pct(f020, f035, f050, target, ratio):
    """Reach from VMID of the band nearest target, less half its step and two counts, in percent."""
    low, mid, high = table(f020, f035, f050)
    code = int(np.argmin(np.abs(mid - target)))
    reach = min(high[code] - mid[code], mid[code] - low[code]) / mid[code] * 100
    need = local_step_pct(mid, code) / 2 + 2 / (32 * ratio) * 100
    return float(reach - need)


def best_cover_band(f020, f050, target):
    """Band whose tuning range holds target with the largest margin to either limit, and that
    margin (Hz, negative when no band holds target)."""
    low, high = table_limits(f020, f050)
    margin = np.minimum(high - target, target - low)
    code = int(np.argmax(margin))
    return code, float(margin[code])


def lock_point(f020, f035, f050, target):
    """Band that covers target best, and VCTRL, Kvco (Hz/V) and Kvco/f (1/V) at its lock point.

    f(VCTRL) is the parabola through the three measured points of that band."""
    low, mid, high = table(f020, f035, f050)
    code, margin = best_cover_band(low, high, target)
    if margin < 0:
        raise BandError(f"no band covers {target / 1e6:.1f} MHz")
    a, b, c = np.polyfit([VLOW, VMID, VHIGH], [low[code], mid[code], high[code]], 2)
    roots = np.roots([a, b, c - target])
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= VLOW - 1e-9) & (roots <= VHIGH + 1e-9)]
    if roots.size != 1:
        raise BandError(f"band {code} has no single lock point for {target / 1e6:.1f} MHz")
    vlock = float(roots[0])
    kvco = 2 * a * vlock + b
    return code, vlock, float(kvco), float(kvco / target)


def tap_frequency(t, taps, level, start, stop):
    """Frequency from every whole period of every tap between start and stop.

    A period runs from one rising crossing of a tap to its next, so with nine taps a whole
    period fits in little more than one period of time."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise BandError("time must be 1-D, finite and strictly increasing")
    periods = []
    for tap in taps:
        v = np.asarray(tap, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise BandError("each tap must be finite and as long as time")
        above = v > level
        idx = np.nonzero(~above[:-1] & above[1:])[0]
        edges = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
        edges = edges[(edges >= start) & (edges <= stop)]
        periods.extend(np.diff(edges))
    if not periods:
        raise BandError(f"no whole period between {start:.3e} and {stop:.3e} s")
    return 1 / float(np.mean(periods))


def kvco_per_f(v_low, f_low, v_high, f_high):
    """Kvco/f (1/V) from two nearby points, taken at their mid-voltage."""
    if not v_high > v_low:
        raise BandError("the second point must be at the higher VCTRL")
    if not (np.isfinite(f_low) and np.isfinite(f_high) and f_low > 0 and f_high > 0):
        raise BandError("frequencies must be finite and positive")
    return float((f_high - f_low) / (v_high - v_low) / np.sqrt(f_low * f_high))


def nearest_band(f035, target):
    """Band whose VMID frequency is nearest target."""
    mid = np.asarray(f035, dtype=float)
    if mid.ndim != 1 or mid.size < 1 or not np.all(np.isfinite(mid)):
        raise BandError("VMID frequencies must be a finite 1-D list")
    return int(np.argmin(np.abs(mid - target)))


def nearest_code(codes, freqs, target):
    """Of the measured codes, the one whose frequency is nearest target."""
    codes = list(codes)
    freqs = np.asarray(freqs, dtype=float)
    if not codes or freqs.shape != (len(codes),) or not np.all(np.isfinite(freqs)):
        raise BandError("need one finite frequency for each code")
    return codes[int(np.argmin(np.abs(freqs - target)))]


def ctr_response(f_low, f_high, i_low, i_high):
    """How far the ring's frequency follows its starving current: d ln f / d ln I between two points."""
    values = np.array([f_low, f_high, i_low, i_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BandError("frequencies and currents must be finite and positive")
    if i_high == i_low:
        raise BandError("the two currents must differ")
    return float(np.log(f_high / f_low) / np.log(i_high / i_low))


def ctr_steps_pct(currents, response):
    """Largest and smallest step of the CTR DAC in percent of f, from the current at each code.

    A smallest step at or below zero means the DAC is not monotonic."""
    current = np.asarray(currents, dtype=float)
    if current.ndim != 1 or current.size != 256:
        raise BandError("need the current at each of the 256 CTR codes")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise BandError("CTR currents must be finite and positive")
    if not (np.isfinite(response) and response > 0):
        raise BandError("the ring's response to its current must be positive")
    steps = (current[1:] / current[:-1] - 1) * 100 * response
    return float(np.max(steps)), float(np.min(steps))


def ctr_range_pct(f_end, f_mid):
    """Frequency at one CTR end against mid-scale, in percent."""
    if not (np.isfinite(f_end) and np.isfinite(f_mid) and f_end > 0 and f_mid > 0):
        raise BandError("frequencies must be finite and positive")
    return float((f_end / f_mid - 1) * 100)


def drift_margin_pct(f_ctr_low, f_ctr_high, target):
    """Margin by which a band holds target over the CTR range, in percent of target.

    f_ctr_low and f_ctr_high are the band's frequencies at VMID with CTR at 0 and 255."""
    values = np.array([f_ctr_low, f_ctr_high, target], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BandError("frequencies must be finite and positive")
    if not f_ctr_high > f_ctr_low:
        raise BandError("the frequency at CTR 255 must be above that at CTR 0")
    return float(min(f_ctr_high - target, target - f_ctr_low) / target * 100)


def log_interp(volts, freqs, v):
    """Frequency at v from the polynomial of ln f through the points, of degree one less than
    their number (a cubic through four)."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or freqs.shape != volts.shape:
        raise BandError("need at least two voltages and one frequency for each")
    if not np.all(np.isfinite(volts)) or np.unique(volts).size != volts.size:
        raise BandError("the voltages must be finite and distinct")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BandError("frequencies must be finite and positive")
    coeffs = np.polyfit(volts, np.log(freqs), volts.size - 1)
    return float(np.exp(np.polyval(coeffs, v)))


def bound_hz(target, f_rail, f_edge):
    """Frequency reached from target when VCTRL runs from a window edge to a rail: target
    times f(rail) / f(edge)."""
    values = np.array([target, f_rail, f_edge], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BandError("frequencies must be finite and positive")
    return float(target * f_rail / f_edge)


def pushing_pct(f_nominal, f_moved, dv):
    """Supply pushing in percent of f for 10 mV more VDD, from the frequency at VDD and at VDD
    moved by dv volts (negative for a sag)."""
    values = np.array([f_nominal, f_moved, dv], dtype=float)
    if not np.all(np.isfinite(values)) or f_nominal <= 0 or f_moved <= 0:
        raise BandError("frequencies must be finite and positive")
    if dv == 0:
        raise BandError("the supply must move")
    return float((f_moved / f_nominal - 1) * 100 * 0.01 / dv)
