"""Linear model of the charge-pump loop: series R and C1 with a shunt C2, and the PFD's sampling delay."""

from dataclasses import dataclass
from math import factorial

import numpy as np
from scipy import optimize, signal

R_OHM = 11e3
C1_F = 42e-12
C2_F = 1.3e-12
FREF_HZ = 100e6

# Nominal loop gain Icp*R*Kvco/N: 40 uA, 11 kOhm, 150 MHz/V at N = 4
ICP_NOMINAL_A = 40e-6
KVCO_NOMINAL_HZ_PER_V = 150e6
RATIO_NOMINAL = 4
GAIN_NOMINAL = ICP_NOMINAL_A * R_OHM * KVCO_NOMINAL_HZ_PER_V / RATIO_NOMINAL

PADE_ORDER = 6


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp_a: float
    kvco_hz_per_v: float
    ratio: float
    rspread: float = 1.0
    cspread: float = 1.0
    fref_hz: float = FREF_HZ

    def __post_init__(self):
        for name in ("icp_a", "kvco_hz_per_v", "ratio", "rspread", "cspread", "fref_hz"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float, np.floating, np.integer)) and np.isfinite(value)
                    and value > 0):
                raise ModelError(f"{name} must be a positive finite number, not {value!r}")

    @property
    def r(self):
        return R_OHM * self.rspread

    @property
    def c1(self):
        return C1_F * self.cspread

    @property
    def c2(self):
        return C2_F * self.cspread

    @property
    def tref(self):
        return 1.0 / self.fref_hz

    @property
    def gain(self):
        """Icp*R*Kvco/N in Hz."""
        return self.icp_a * self.r * self.kvco_hz_per_v / self.ratio

    @property
    def gain_vs_nominal(self):
        return self.gain / GAIN_NOMINAL


def impedance(loop, s):
    """Filter impedance at VCTRL: (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))."""
    ct = loop.c1 + loop.c2
    cs = loop.c1 * loop.c2 / ct
    return (1 + s * loop.r * loop.c1) / (s * ct * (1 + s * loop.r * cs))


def open_loop(loop, f_hz):
    """G = Icp Z(s) Kvco / (N s) exp(-s Tref / 2), phase in cycles at the detector."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    return (loop.icp_a * impedance(loop, s) * loop.kvco_hz_per_v / (loop.ratio * s)
            * np.exp(-s * loop.tref / 2))


def closed_loop(loop, f_hz):
    """Output-to-reference phase transfer G / (1 + G), normalised to 1 at DC."""
    g = open_loop(loop, f_hz)
    return g / (1 + g)


def error_transfer(loop, f_hz):
    """Detector phase error over reference phase, 1 / (1 + G); also the VCO noise shaping."""
    return 1 / (1 + open_loop(loop, f_hz))


def _db(loop, f_hz):
    return 20 * np.log10(np.abs(closed_loop(loop, f_hz)))


def peaking_db(loop):
    grid = np.logspace(3, np.log10(loop.fref_hz / 2), 1500)
    db = _db(loop, grid)
    k = int(np.argmax(db))
    if 0 < k < grid.size - 1:
        found = optimize.minimize_scalar(lambda x: -_db(loop, 10 ** x),
                                         bounds=(np.log10(grid[k - 1]), np.log10(grid[k + 1])),
                                         method="bounded")
        return max(float(-found.fun), float(db[k]))
    return float(max(db[k], 0.0))


def bandwidth_hz(loop):
    """Lowest frequency at which |G / (1 + G)| falls through -3 dB."""
    level = -10 * np.log10(2)
    grid = np.logspace(3, np.log10(loop.fref_hz / 2), 1500)
    db = _db(loop, grid) - level
    below = np.nonzero((db[:-1] >= 0) & (db[1:] < 0))[0]
    if below.size == 0:
        raise ModelError("the closed loop does not fall to -3 dB below half the reference")
    k = below[0]
    x = optimize.brentq(lambda x: _db(loop, 10 ** x) - level,
                        np.log10(grid[k]), np.log10(grid[k + 1]), xtol=1e-10)
    return float(10 ** x)


def crossover_hz(loop):
    grid = np.logspace(3, np.log10(loop.fref_hz / 2), 1500)
    mag = np.abs(open_loop(loop, grid))
    k = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if k.size == 0:
        raise ModelError("no crossover below half the reference")
    k = k[0]
    x = optimize.brentq(lambda x: np.abs(open_loop(loop, 10 ** x)) - 1,
                        np.log10(grid[k]), np.log10(grid[k + 1]), xtol=1e-10)
    return float(10 ** x)


def phase_margin_deg(loop):
    return float(180 + np.degrees(np.angle(open_loop(loop, crossover_hz(loop)))))


# Time responses

def _pade_delay(order, delay):
    """Numerator and denominator (highest power first) of the [order/order] Pade form of exp(-s delay)."""
    c = [factorial(2 * order - k) * factorial(order) / (factorial(2 * order) * factorial(k)
         * factorial(order - k)) * delay ** k for k in range(order + 1)]
    num = np.array([ck * (-1) ** k for k, ck in enumerate(c)])[::-1]
    den = np.array(c)[::-1]
    return num, den


def _normalised_parts(loop):
    """Polynomials in s' = s Tref (time in reference periods).

    G = K (1 + s' a1) / (s'^2 (1 + s' a2)) * D(s'), D the Pade delay of half a period."""
    t = loop.tref
    ct = loop.c1 + loop.c2
    k = loop.icp_a * loop.kvco_hz_per_v * t ** 2 / (loop.ratio * ct)
    a1 = loop.r * loop.c1 / t
    a2 = loop.r * loop.c1 * loop.c2 / ct / t
    pade_num, pade_den = _pade_delay(PADE_ORDER, 0.5)
    g_num = np.polymul(k * np.array([a1, 1.0]), pade_num)
    g_den_rest = np.polymul(np.array([a2, 1.0]), pade_den)   # the denominator less its s'^2
    return g_num, g_den_rest


def _impulse(num, den, times):
    """Impulse response of a strictly proper num/den at times (same units as 1/s)."""
    num = np.trim_zeros(np.atleast_1d(np.asarray(num, dtype=float)), "f")
    den = np.trim_zeros(np.atleast_1d(np.asarray(den, dtype=float)), "f")
    if num.size >= den.size:
        raise ModelError("transfer function is not strictly proper")
    num, den = num / den[0], den / den[0]
    poles = np.roots(den)
    if np.any(poles.real >= 0):
        raise ModelError("the loop is unstable: a closed-loop pole lies in the right half-plane")
    # residues at simple poles, r_k = num(p_k) / den'(p_k)
    residues = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)
    t = np.asarray(times, dtype=float)
    out = np.real(np.exp(np.outer(t, poles)) @ residues)
    return np.where(t >= 0, out, 0.0)


def _check_times(times_s):
    t = np.asarray(times_s, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise ModelError("times must be a 1-D array of finite numbers")
    return t


def phase_step_response(times_s, step_s, icp_a, kvco_hz_per_v, ratio, rspread=1.0, cspread=1.0,
                        fref_hz=FREF_HZ):
    """Phase error at the detector, REF edge time minus FB edge time in seconds, after the
    reference is moved late by step_s at t = 0 with the loop in lock.

    e(s) = step / s * 1 / (1 + G(s)); the half-period delay is a Pade form of order 6."""
    t = _check_times(times_s)
    if not np.isfinite(step_s):
        raise ModelError("step must be finite")
    loop = Loop(icp_a, kvco_hz_per_v, ratio, rspread, cspread, fref_hz)
    g_num, g_den_rest = _normalised_parts(loop)
    # E/s = s'^2 g_den_rest / (s (s'^2 g_den_rest + g_num)) = s' g_den_rest / (s'^2 g_den_rest + g_num)
    den = np.polyadd(np.polymul([1.0, 0.0, 0.0], g_den_rest), g_num)
    num = np.polymul([1.0, 0.0], g_den_rest)
    return step_s * _impulse(num, den, t / loop.tref)


def ramp_response(times_s, fraction, tau_s, loop):
    """Detector phase error (REF minus FB, s) when the ring frequency moves by fraction of f
    through a first-order low-pass of tau_s from t = 0.

    The ring's time error x = fraction / (s^2 (1 + s tau)), and e = x / (1 + G)."""
    t = _check_times(times_s)
    if not (np.isfinite(fraction) and np.isfinite(tau_s) and tau_s >= 0):
        raise ModelError("fraction and tau must be finite, tau at least 0")
    g_num, g_den_rest = _normalised_parts(loop)
    tau = tau_s / loop.tref
    # E / s'^2 = g_den_rest / (s'^2 g_den_rest + g_num)
    den = np.polymul(np.polyadd(np.polymul([1.0, 0.0, 0.0], g_den_rest), g_num), [tau, 1.0])
    return fraction * loop.tref * _impulse(g_den_rest, den, t / loop.tref)


def scaled(loop, gain_vs_nominal):
    """The same loop with Icp set for a given loop gain against nominal."""
    return Loop(loop.icp_a * gain_vs_nominal / loop.gain_vs_nominal, loop.kvco_hz_per_v,
                loop.ratio, loop.rspread, loop.cspread, loop.fref_hz)


def deviation_response(times_s, deviation, loop):
    """Detector phase error (REF minus FB, s) when the ring frequency departs from its locked
    value by deviation (a fraction of f), sampled at equally spaced times_s from t = 0 and
    taken as linear between samples.

    The ring's time error x = deviation / s, and e = x / (1 + G), as in ramp_response."""
    t = _check_times(times_s)
    d = np.asarray(deviation, dtype=float)
    if d.shape != t.shape or not np.all(np.isfinite(d)):
        raise ModelError("deviation must be finite and sampled at every time")
    if t.size < 2 or t[0] != 0:
        raise ModelError("times must start at 0 and hold at least two samples")
    spacing = np.diff(t)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-6 * spacing[0]:
        raise ModelError("times must be equally spaced and increasing")
    g_num, g_den_rest = _normalised_parts(loop)
    # E / D = Tref s' g_den_rest / (s'^2 g_den_rest + g_num)
    den = np.polyadd(np.polymul([1.0, 0.0, 0.0], g_den_rest), g_num)
    num = np.polymul([1.0, 0.0], g_den_rest)
    if np.any(np.roots(den).real >= 0):
        raise ModelError("the loop is unstable: a closed-loop pole lies in the right half-plane")
    _, out, _ = signal.lsim((num, den), d, t / loop.tref)
    return loop.tref * np.asarray(out, dtype=float)


if __name__ == "__main__":
    nominal = Loop(ICP_NOMINAL_A, KVCO_NOMINAL_HZ_PER_V, RATIO_NOMINAL)
    print(f"bandwidth_mhz = {bandwidth_hz(nominal) / 1e6:.3f}")
    print(f"peaking_db = {peaking_db(nominal):.3f}")
    print(f"phase_margin_deg = {phase_margin_deg(nominal):.1f}")
