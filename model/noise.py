"""Noise budget of the loop: ring noise from its impulse sensitivity, pump, filter, bias and
reference noise shaped by the closed loop, integrated jitter, and the pump's offset and spur.

Every spectrum here is single-sided. Noise is carried as time error (s^2/Hz), so the jitter
of the ring, the divider output and CLKOUT is one figure."""

import numpy as np
from scipy import integrate

import pll

K_BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC = -150.0


class NoiseError(ValueError):
    pass


def _finite(name, values):
    a = np.asarray(values, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise NoiseError(f"{name} is empty or holds non-finite values")
    return a


# Impulse sensitivity from kicks

def kick_shifts(edge_series, kick_times, period, exclude=1.0, drift_terms=2):
    """Edge time shift caused by each kick, by least squares over every clean edge.

    Each series (a node's rising or falling crossings) is t = t0 + sum_j c_j n^j + sum_k
    shift_k [t > kick_k], with n the cycle count and c_1 the period. Edges within exclude
    periods after a kick are left out while the node is still disturbed."""
    kicks = _finite("kick times", kick_times)
    if period <= 0:
        raise NoiseError("period must be positive")
    edge_series = [_finite("edges", edges) for edges in edge_series]
    counts = [np.round((edges - edges[0]) / period) for edges in edge_series]
    # one scale for every series, so that they share one period and drift
    scale = max(max(count[-1] for count in counts), 1.0)
    rows, times = [], []
    for s, (edges, count) in enumerate(zip(edge_series, counts)):
        for t, n in zip(edges, count):
            if np.any((t > kicks) & (t < kicks + exclude * period)):
                continue
            row = np.zeros(len(edge_series) + drift_terms + kicks.size)
            row[s] = 1
            row[len(edge_series):len(edge_series) + drift_terms] = (n / scale) ** np.arange(1, drift_terms + 1)
            row[len(edge_series) + drift_terms:] = t > kicks
            rows.append(row)
            times.append(t)
    a, y = np.array(rows), np.array(times)
    if a.shape[0] < a.shape[1] + 2:
        raise NoiseError(f"{a.shape[0]} clean edges for {a.shape[1]} unknowns")
    # every kick needs at least one clean edge after it and before the next
    seen = a[:, -kicks.size:]
    if np.any(np.diff(np.concatenate((seen.sum(axis=0), [0]))) == 0):
        raise NoiseError("a kick has no clean edge before the next one")
    solution, *_ = np.linalg.lstsq(a, y, rcond=None)
    residual = float(np.max(np.abs(y - a @ solution)))
    return solution[-kicks.size:], residual


def kick_phases(rise_edges, kick_times, period):
    """Phase (0 to 1) of each kick after the last rising edge of the kicked node."""
    rise = _finite("rising edges", rise_edges)
    out = []
    for t in _finite("kick times", kick_times):
        before = rise[rise <= t]
        if before.size == 0:
            raise NoiseError(f"no rising edge before the kick at {t:.3e} s")
        out.append(((t - before[-1]) / period) % 1.0)
    return np.array(out)


def periodic_interp(phases, values, at):
    order = np.argsort(phases)
    x = np.asarray(phases, dtype=float)[order]
    y = np.asarray(values, dtype=float)[order]
    return np.interp(np.asarray(at, dtype=float) % 1.0, np.concatenate((x - 1, x, x + 1)),
                     np.tile(y, 3))


# Device noise split into white and flicker parts

def split_flicker(f_hz, amplitude):
    """Fit a current or voltage noise density (per root hertz) as S = W + K/f in power.

    Returns (W, K): W in units^2/Hz, K in units^2."""
    f = _finite("frequency", f_hz)
    s = _finite("noise", amplitude) ** 2
    if f.shape != s.shape or f.size < 3 or np.any(f <= 0):
        raise NoiseError("noise spectrum needs at least three positive frequencies")
    a = np.column_stack((np.ones_like(f), 1 / f))
    weights = 1 / s
    solution, *_ = np.linalg.lstsq(a * weights[:, None], s * weights, rcond=None)
    return max(float(solution[0]), 0.0), max(float(solution[1]), 0.0)


# Time-error spectra by source, at the ring with the loop closed

def ring_free_psd(offsets_hz, isf_phases, isf_s_per_c, point_phases, white, flicker, stages):
    """Free-running time-error spectrum of the ring from one node's sensitivity and the
    stage noise at the cycle's bias points, times the number of stages.

    White: (1/T) int h^2 S_W dt. Flicker: the rising and falling halves of the cycle are
    driven by different devices, so each sign of h is averaged coherently on its own,
    (1/T int h sqrt(K) dt)^2 for h > 0 and h < 0, and the two add as powers."""
    f = _finite("offsets", offsets_hz)
    grid = np.linspace(0, 1, 2001)
    h = periodic_interp(isf_phases, isf_s_per_c, grid)
    w = periodic_interp(point_phases, white, grid)
    k = periodic_interp(point_phases, np.sqrt(flicker), grid)
    white_rate = integrate.trapezoid(h ** 2 * w, grid)
    flicker_rate = sum(integrate.trapezoid(np.where(sign * h > 0, h, 0) * k, grid) ** 2
                       for sign in (1, -1))
    return stages * (white_rate + flicker_rate / f) / (2 * np.pi * f) ** 2


def vctrl_noise_psd(offsets_hz, volts_sq_per_hz, kvco_per_v):
    """Free-running time error from a noise voltage at the ring's VCTRL input."""
    f = _finite("offsets", offsets_hz)
    return kvco_per_v ** 2 * np.asarray(volts_sq_per_hz) / (2 * np.pi * f) ** 2


def supply_psd(offsets_hz, pushing_per_v, volts_per_rthz, loop):
    """Output time error from white supply noise through the ring's pushing (relative change
    of f per volt), high-passed by the loop like the ring's own noise."""
    f = _finite("offsets", offsets_hz)
    volts_sq = np.full_like(f, float(volts_per_rthz) ** 2)
    return closed_ring(f, vctrl_noise_psd(f, volts_sq, pushing_per_v), loop)


def gated_current_psd(offsets_hz, f_hz, amplitude, on_time_s, fref_hz):
    """Noise current that reaches VCTRL only during an on-time window once a reference period.

    Each window passes the charge of the current over t_on, so at offset f the density is
    d^2 sum_k S(|f + k fref|) sinc^2((f + k fref) t_on) with d = t_on fref: the spectrum folded
    through sinc^2 of the on-time from every harmonic of fref. A white part sums to d W over
    the harmonics (Poisson's sum, exact while t_on < Tref), while a flicker part, slow against
    the window, comes through the k = 0 term as d^2 K/f. The spectrum must reach past 5/t_on,
    where sinc^2 has cut it, and is taken as zero above its last point."""
    duty = on_time_s * fref_hz
    if not (np.isfinite(duty) and 0 < duty < 1):
        raise NoiseError(f"on-time {on_time_s:.3g} s is not inside a reference period")
    f_src = _finite("frequency", f_hz)
    s_src = _finite("noise", amplitude) ** 2
    if f_src.shape != s_src.shape or f_src.size < 3 or np.any(np.diff(f_src) <= 0) or f_src[0] <= 0:
        raise NoiseError("noise spectrum needs rising positive frequencies, one value each")
    if f_src[-1] < 5 / on_time_s:
        raise NoiseError(f"noise spectrum ends at {f_src[-1]:.3g} Hz, below 5/t_on "
                         f"({5 / on_time_s:.3g} Hz)")
    f = _finite("offsets", offsets_hz)
    harmonics = np.arange(-int(np.ceil(f_src[-1] / fref_hz)), int(np.ceil(f_src[-1] / fref_hz)) + 1)
    folded = np.empty_like(f)
    log_f, log_s = np.log(f_src), np.log(s_src)
    for n, x in enumerate(f):
        at = x + harmonics * fref_hz
        level = np.exp(np.interp(np.log(np.maximum(np.abs(at), f_src[0])), log_f, log_s,
                                 right=-np.inf))
        folded[n] = duty ** 2 * np.sum(level * np.sinc(at * on_time_s) ** 2)
    return folded


def closed_ring(offsets_hz, free_psd, loop):
    """The ring's own noise with the loop closed, high-passed by 1 / (1 + G)."""
    return np.abs(pll.error_transfer(loop, offsets_hz)) ** 2 * free_psd


def current_noise_psd(offsets_hz, amps_sq_per_hz, loop):
    """Output time error from a noise current into VCTRL: Z Kvco / (f s (1 + G)), which is
    G / (1 + G) / (Icp fref) in magnitude."""
    g = pll.open_loop(loop, offsets_hz)
    return np.abs(g / (1 + g)) ** 2 / (loop.icp_a * loop.fref_hz) ** 2 * np.asarray(amps_sq_per_hz)


def reference_psd(offsets_hz, loop, floor_dbc=REFERENCE_FLOOR_DBC):
    """A flat reference phase noise floor (dBc/Hz at fref) through G / (1 + G)."""
    s_phi = 2 * 10 ** (floor_dbc / 10)
    s_time = s_phi / (2 * np.pi * loop.fref_hz) ** 2
    return np.abs(pll.closed_loop(loop, offsets_hz)) ** 2 * s_time * np.ones_like(offsets_hz)


def rms_jitter(offsets_hz, psd, low_hz, high_hz):
    """sqrt of the integral of a time-error spectrum from low to high, log-spaced trapezoid."""
    f = _finite("offsets", offsets_hz)
    s = _finite("spectrum", psd)
    if f.shape != s.shape or np.any(np.diff(f) <= 0):
        raise NoiseError("offsets must rise strictly and match the spectrum")
    if not (f[0] <= low_hz < high_hz <= f[-1]):
        raise NoiseError(f"{low_hz:g} to {high_hz:g} Hz lies outside the spectrum")
    grid = np.logspace(np.log10(low_hz), np.log10(high_hz), 4001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(s, 1e-300))))
    return float(np.sqrt(integrate.trapezoid(values, grid)))


def dbc_per_hz(psd, carrier_hz):
    """L(f) at a carrier from a time-error spectrum: S_phi / 2 with S_phi = (2 pi fc)^2 S_t."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(psd) / 2)


# Pump mismatch in lock

def static_offset(mismatch, overlap_s):
    """Static phase offset (REF minus FB, s) that cancels the mismatch current flowing while
    UP and DN overlap: Icp t = (Iup - Idn) t_overlap, mismatch = (Iup - Idn) / Icp.
    A stronger UP makes FB lead, so the offset is negative."""
    return -mismatch * overlap_s


def reference_spur_dbc(mismatch, overlap_s, loop, harmonics_of=9):
    """Reference spur at CLKOUT (dBc) from the pump's current in lock.

    With the offset above, the pump gives Icp for |offset| and (Iup - Idn) for the overlap,
    zero net charge. The first harmonic of that current through Z(j 2 pi fref) moves VCTRL,
    and the ring's FM index Kvco V / fref is multiplied by the ring-to-CLKOUT ratio."""
    t = np.linspace(0, loop.tref, 200001)
    offset = abs(static_offset(mismatch, overlap_s))
    current = np.where(t < offset, -np.sign(mismatch) * loop.icp_a, 0.0)
    current += np.where((t >= offset) & (t < offset + overlap_s), mismatch * loop.icp_a, 0.0)
    first = 2 / loop.tref * integrate.trapezoid(current * np.exp(-2j * np.pi * loop.fref_hz * t), t)
    ripple = abs(first) * abs(pll.impedance(loop, 2j * np.pi * loop.fref_hz))
    index = harmonics_of * loop.kvco_hz_per_v * ripple / loop.fref_hz
    if index == 0:
        return float("-inf")
    return float(20 * np.log10(index / 2))
