import numpy as np
import pytest

import measure
import pfd_window


def test_fb_edges_follow_the_offsets():
    offsets = np.array([20e-12, 30e-12, -40e-12])
    text = pfd_window.fb_pwl(offsets).split()
    t = np.array([float(x) for x in text[0::2]])
    assert np.all(np.diff(t) > 0)
    # the source falls (FB rises) centred on each REF edge plus its offset
    falls = 0.5 * (t[1::4] + t[2::4])
    assert falls == pytest.approx(pfd_window.START + np.arange(3) * pfd_window.PERIOD + offsets)


def synthetic(widths, window, vdd=0.7, step=1e-12):
    """REF edges every 10 ns, a pulse of each width at each edge, PERR set a half period later
    when the pulse outlasted the window and held to the next falling edge of REF."""
    cycles = len(widths) + 1
    t = np.arange(0, cycles * 10e-9 + 3e-9, step)
    ref = np.zeros_like(t)
    up = np.zeros_like(t)
    perr = np.zeros_like(t)
    for k in range(cycles):
        edge = 1e-9 + k * 10e-9
        ref[(t >= edge) & (t < edge + 5e-9)] = vdd
        if k < len(widths):
            up[(t >= edge) & (t < edge + widths[k])] = vdd
            if widths[k] > window:
                perr[(t >= edge + 5e-9) & (t < edge + 15e-9)] = vdd
    return dict(time=t, ref=ref, up=up, perr=perr)


def test_window_found_between_widths():
    widths = [150e-12, 170e-12, 190e-12, 210e-12, 230e-12]
    low, high = pfd_window.window(synthetic(widths, 200e-12), 0.7, "up")
    assert (low, high) == pytest.approx((190e-12, 210e-12), abs=2e-12)
    # a window of 160 ps must not read as 200
    low, high = pfd_window.window(synthetic(widths, 160e-12), 0.7, "up")
    assert (low, high) == pytest.approx((150e-12, 170e-12), abs=2e-12)


def test_window_not_bracketed_fails():
    with pytest.raises(measure.MeasureError):
        pfd_window.window(synthetic([150e-12, 170e-12], 300e-12), 0.7, "up")
