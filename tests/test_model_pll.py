import numpy as np
import pytest

import pll


def second_order(monkeypatch, icp=40e-6, kvco=150e6, ratio=4):
    """The loop with C2 and the sampling delay made negligible, and its textbook wn and zeta."""
    monkeypatch.setattr(pll, "C2_F", 1e-18)
    loop = pll.Loop(icp, kvco, ratio, fref_hz=1e11)
    wn = np.sqrt(icp * kvco / (ratio * pll.C1_F))
    zeta = pll.R_OHM / 2 * np.sqrt(icp * kvco * pll.C1_F / ratio)
    return loop, wn, zeta


def test_nominal_loop_matches_the_plan():
    loop = pll.Loop(40e-6, 150e6, 4)
    assert loop.gain_vs_nominal == pytest.approx(1.0)
    assert pll.bandwidth_hz(loop) == pytest.approx(4.0e6, rel=0.03)
    assert pll.peaking_db(loop) == pytest.approx(0.9, abs=0.1)


def test_bandwidth_and_peaking_of_a_second_order_loop(monkeypatch):
    loop, wn, zeta = second_order(monkeypatch)
    w3 = wn * np.sqrt(1 + 2 * zeta ** 2 + np.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    assert pll.bandwidth_hz(loop) == pytest.approx(w3 / (2 * np.pi), rel=2e-3)

    wp2 = wn ** 2 * (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    h2 = (wn ** 4 + 4 * zeta ** 2 * wn ** 2 * wp2) / ((wn ** 2 - wp2) ** 2 + 4 * zeta ** 2 * wn ** 2 * wp2)
    assert pll.peaking_db(loop) == pytest.approx(10 * np.log10(h2), abs=5e-3)


def test_bandwidth_rises_with_gain():
    low = pll.Loop(32e-6, 150e6, 4)
    high = pll.Loop(50e-6, 150e6, 4)
    assert pll.bandwidth_hz(low) < pll.bandwidth_hz(pll.Loop(40e-6, 150e6, 4)) < pll.bandwidth_hz(high)
    # ratio divides the gain
    assert pll.Loop(40e-6, 150e6, 5).gain_vs_nominal == pytest.approx(0.8)


def test_delay_adds_peaking():
    fast = pll.Loop(40e-6, 150e6, 4, fref_hz=10e9)
    assert pll.peaking_db(pll.Loop(40e-6, 150e6, 4)) > pll.peaking_db(fast) + 0.05


def test_step_response_of_a_second_order_loop(monkeypatch):
    loop, wn, zeta = second_order(monkeypatch, icp=10e-6)
    assert 0.5 < zeta < 1
    t = np.linspace(0, 1e-6, 201)
    wd = wn * np.sqrt(1 - zeta ** 2)
    expected = 1e-9 * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    got = pll.phase_step_response(t, 1e-9, loop.icp_a, loop.kvco_hz_per_v, loop.ratio,
                                  fref_hz=loop.fref_hz)
    assert np.max(np.abs(got - expected)) < 5e-12


def test_step_response_sign_and_scale():
    t = np.array([-1e-9, 0.0, 50e-9, 5e-6])
    e = pll.phase_step_response(t, 1e-9, 40e-6, 150e6, 4)
    assert e[0] == 0.0
    assert e[1] == pytest.approx(1e-9, rel=1e-6)
    assert 0 < e[2] < 1e-9
    assert abs(e[3]) < 1e-12
    late = pll.phase_step_response(t, -2e-9, 40e-6, 150e6, 4)
    assert late == pytest.approx(-2 * e, rel=1e-9, abs=1e-21)


def test_abrupt_ctr_step_matches_the_plan():
    # 0.25 % abrupt at nominal gain: about 135 ps; through 5 us it falls to tens of ps
    loop = pll.Loop(40e-6, 150e6, 4)
    t = np.linspace(0, 30e-6, 3001)
    abrupt = np.max(pll.ramp_response(t, 0.0025, 0.0, loop))
    slow = np.max(pll.ramp_response(t, 0.0025, 5e-6, loop))
    assert abrupt == pytest.approx(135e-12, rel=0.05)
    assert 5e-12 < slow < 30e-12
    # a faster ring makes FB early, so REF minus FB is positive
    assert np.min(pll.ramp_response(t, 0.0025, 5e-6, loop)) > -1e-13


def test_ramp_response_settles_to_zero_for_a_frequency_step():
    loop = pll.Loop(40e-6, 150e6, 4)
    e = pll.ramp_response(np.array([20e-6]), 0.01, 0.0, loop)
    assert abs(e[0]) < 1e-14


@pytest.mark.parametrize("bad", [dict(icp_a=-1e-6), dict(kvco_hz_per_v=float("nan")),
                                 dict(ratio=0), dict(cspread=float("inf"))])
def test_garbled_loop_fails(bad):
    values = dict(icp_a=40e-6, kvco_hz_per_v=150e6, ratio=4)
    values.update(bad)
    with pytest.raises(pll.ModelError):
        pll.Loop(**values)


def test_garbled_times_fail():
    with pytest.raises(pll.ModelError):
        pll.phase_step_response(np.array([0.0, np.nan]), 1e-9, 40e-6, 150e6, 4)
    with pytest.raises(pll.ModelError):
        pll.phase_step_response(np.array([]), 1e-9, 40e-6, 150e6, 4)


def test_unstable_loop_fails():
    # far too much gain for the half-period delay
    with pytest.raises(pll.ModelError):
        pll.phase_step_response(np.array([0.0, 1e-6]), 1e-9, 40e-3, 150e6, 4)
