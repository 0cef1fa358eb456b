
import numpy as np
import pytest

import measure  # noqa: E402
import model_bench  # noqa: E402
from decks import corner_spread  # noqa: E402


def pump(source=(40e-6, 39.5e-6, 39e-6), sink=(40e-6, 39.5e-6, 39e-6)):
    return dict(source=np.array(source), sink=np.array(sink))


def test_corner_spread_from_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSPREAD", raising=False)
    monkeypatch.delenv("SIGNOFF_CSPREAD", raising=False)
    header = "* ss\n.param vdd=0.665\n.param rspread=1.15\n.param cspread = 1.10\n"
    assert corner_spread(dict(header=header)) == (1.15, 1.10)
    monkeypatch.setenv("SIGNOFF_RSPREAD", "0.85")
    assert corner_spread(dict(header=header))[0] == 0.85


def test_corner_spread_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSPREAD", raising=False)
    monkeypatch.delenv("SIGNOFF_CSPREAD", raising=False)
    with pytest.raises(measure.MeasureError):
        corner_spread(dict(header="* tt\n.param rspread=1.0\n"))


def test_icp_is_the_mean_of_source_and_sink():
    assert model_bench.icp_at(pump(sink=(42e-6, 41.5e-6, 41e-6)), 0.35) == pytest.approx(40.5e-6)
    assert model_bench.icp_at(pump(), 0.315) == pytest.approx(39.75e-6)


@pytest.mark.parametrize("slope", [+1, -1])
def test_gain_cases_cover_both_window_ends(slope):
    # Kvco/f larger at 0.28 V or at 0.42 V: the lowest and highest gains follow it either way
    freqs = [500e6 * (1 + 0.35 * (v - 0.35) + slope * (v - 0.35) ** 2) for v in (0.28, 0.35, 0.42)]
    ring = dict(ratio=5, target=500e6, freqs=freqs)
    cases = model_bench.loop_cases(ring, pump(), 0.1, 1.0, 1.0)
    assert len(cases) == 4
    gains = [c.gain_vs_nominal for c in cases]
    kvco = [c.kvco_hz_per_v for c in cases]
    assert max(gains) / min(gains) > 2
    low, high = min(cases, key=lambda c: c.gain), max(cases, key=lambda c: c.gain)
    assert low.kvco_hz_per_v == min(kvco) and high.kvco_hz_per_v == max(kvco)
    assert high.gain / low.gain == pytest.approx(max(kvco) / min(kvco) * 1.1 / 0.9, rel=0.03)


def test_isf_and_points_on_a_synthetic_ring():
    # a smooth wave at 2 ns whose later edges the kicks shift by known amounts
    period, vdd = 2e-9, 0.7
    times = np.array([8.1e-9, 12.6e-9, 17.1e-9])
    shifts = np.array([1e-12, -2e-12, 3e-12])
    t = np.arange(0, 30e-9, 2e-12)

    def wave(delay):
        shifted = t - delay - np.array([shifts[times < x].sum() for x in t])
        return vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * shifted / period)))

    data = dict(time=t, r0=wave(0.0), r8=wave(period / 18))
    phases, h, residual, point_phases, points = model_bench.isf_and_points(data, times, period, 1e-15, vdd)
    assert h * 1e-15 == pytest.approx(shifts, abs=0.3e-12)
    assert len(points) == model_bench.BIAS_POINTS
    assert np.all(np.diff(point_phases) > 0)


def test_isf_leaves_out_the_edges_after_the_supply_step():
    # the ring slows by 2 % at 26 ns; with the fit stopped there the kicks read as before
    period, vdd, step_at = 2e-9, 0.7, 26e-9
    times = np.array([8.1e-9, 12.6e-9, 17.1e-9])
    shifts = np.array([1e-12, -2e-12, 3e-12])
    t = np.arange(0, 36e-9, 2e-12)

    def wave(delay):
        shifted = t - delay - np.array([shifts[times < x].sum() for x in t])
        shifted = np.where(t < step_at, shifted, step_at + (shifted - step_at) / 1.02)
        return vdd / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * shifted / period)))

    data = dict(time=t, r0=wave(0.0), r8=wave(period / 18))
    _, h, _, _, _ = model_bench.isf_and_points(data, times, period, 1e-15, vdd, step_at)
    assert h * 1e-15 == pytest.approx(shifts, abs=0.3e-12)
    _, h, _, _, _ = model_bench.isf_and_points(data, times, period, 1e-15, vdd)
    assert np.max(np.abs(h * 1e-15 - shifts)) > 0.3e-12
