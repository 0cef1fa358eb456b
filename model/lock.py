"""Lock time from reset to the lock flag, with the release simulated on a tri-state detector."""

import numpy as np
from scipy import optimize

import pll

STARTUP_S = 0.3e-6
SEARCH_WINDOWS = (16, 16, 16, 32, 32)
NEIGHBOUR_WINDOW = 32
FLAG_WINDOW = 32
# REF cycles between count windows: the band switch settles and the count crosses to REF
DECISION_OVERHEAD = 2
COUNT_LIMIT_CYCLES = 2000


class LockError(ValueError):
    pass


def residual_error(step_pct, ratio, windows=NEIGHBOUR_WINDOW):
    """Worst frequency error left at release, as a fraction: half the band step and one count."""
    if not (np.isfinite(step_pct) and step_pct > 0):
        raise LockError("band step must be a positive number")
    return step_pct / 200 + 1 / (windows * ratio)


def release(loop, frequency_error, perr_threshold_s, max_cycles=COUNT_LIMIT_CYCLES, quiet=64):
    """Phase acquisition after release, on the nonlinear loop.

    The ring starts at (1 + frequency_error) times N fref with VCTRL and C1 at the preset, the
    divider is reset in step with REF, and the tri-state detector steers Icp into the filter
    (R, C1, C2) between edges. Filter and phase are integrated exactly between events.
    Returns the REF cycle count and time of the last cycle whose UP or DN pulse outlasted
    the threshold, and the signed pulse width of every REF cycle (UP positive)."""
    if not np.isfinite(frequency_error):
        raise LockError("frequency error must be finite")
    r, c1, c2 = loop.r, loop.c1, loop.c2
    ct = c1 + c2
    tau = r * c1 * c2 / ct
    f0 = loop.ratio * loop.fref_hz * (1 + frequency_error)
    kvco, n, tref, icp = loop.kvco_hz_per_v, loop.ratio, loop.tref, loop.icp_a

    def advance(state, i, t):
        """Filter charge Q = C1 v1 + C2 vc, difference d = vc - v1 and FB phase (cycles)."""
        q, d, theta = state
        d_end = i * r * c1 / ct
        decay = np.exp(-t / tau)
        q_t = q + i * t
        d_t = d_end + (d - d_end) * decay
        # integral of vc - vpreset over t; vc - vpreset = (Q + C1 d) / Ct with Q, d from preset
        area = (q * t + i * t * t / 2 + c1 * (d_end * t + (d - d_end) * tau * (1 - decay))) / ct
        return (q_t, d_t, theta + (f0 * t + kvco * area) / n)

    def frequency(state):
        q, d, _ = state
        return f0 + kvco * (q + c1 * d) / ct

    state = (0.0, 0.0, 0.0)
    now, up, down = 0.0, False, False
    next_ref = tref
    pulse_start = 0.0
    widths = []
    last_bad = 0
    for cycle in range(1, max_cycles + 1):
        ended = 0.0
        # FB edges before this REF edge
        while True:
            i = icp * (int(up) - int(down))
            span = next_ref - now
            ahead = advance(state, i, span)
            if frequency(state) <= 0 or frequency(ahead) <= 0:
                raise LockError("the ring frequency fell to zero during acquisition")
            if np.floor(ahead[2]) <= np.floor(state[2]):
                state, now = ahead, next_ref
                break
            target = np.floor(state[2]) + 1
            t_fb = optimize.brentq(lambda t: advance(state, i, t)[2] - target, 0, span, xtol=1e-16)
            state = advance(state, i, t_fb)[:2] + (target,)
            now += t_fb
            if up:
                ended, up = now - pulse_start, False
            elif not down:
                down, pulse_start = True, now

        # REF edge; a pulse that is still on carries on
        if down:
            ended, down = -(now - pulse_start), False
        elif not up:
            up, pulse_start = True, now
        next_ref += tref

        running = (now - pulse_start) if (up and pulse_start < now) else 0.0
        width = ended if abs(ended) >= running else running
        widths.append(width)
        if abs(width) > perr_threshold_s:
            last_bad = cycle
        if cycle - last_bad >= quiet:
            return last_bad, last_bad * tref, np.array(widths)
    raise LockError(f"the loop did not hold its phase error under {perr_threshold_s * 1e12:.0f} ps "
                    f"within {max_cycles} REF cycles")


def search_time(fref_hz=pll.FREF_HZ):
    cycles = sum(SEARCH_WINDOWS) + DECISION_OVERHEAD * len(SEARCH_WINDOWS)
    return cycles / fref_hz


def neighbour_time(fref_hz=pll.FREF_HZ):
    return (NEIGHBOUR_WINDOW + DECISION_OVERHEAD) / fref_hz


def lock_time(loop, step_pct, perr_threshold_s):
    """Reset to the lock flag, worst over both signs of the residual frequency error.
    Returns (seconds, dict of the parts)."""
    error = residual_error(step_pct, loop.ratio)
    worst = None
    for sign in (1, -1):
        _, settle, _ = release(loop, sign * error, perr_threshold_s)
        if worst is None or settle > worst[1]:
            worst = (sign, settle)
    parts = dict(startup=STARTUP_S, search=search_time(loop.fref_hz),
                 neighbour=neighbour_time(loop.fref_hz), phase_lock=worst[1],
                 flag=FLAG_WINDOW / loop.fref_hz)
    return sum(parts.values()), dict(parts, error=worst[0] * error)
