import numpy as np
import pytest

import measure


def square(freq, stop, step=1e-12, duty=0.5, delay=0.0, edge=20e-12, vdd=0.7):
    """Trapezoidal clock with rising edges centred at delay + k/freq."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay + edge / 2) * freq) % 1.0
    high = duty
    ramp = edge * freq
    v = np.where(phase < ramp, phase / ramp,
                 np.where(phase < high, 1.0,
                          np.where(phase < high + ramp, 1.0 - (phase - high) / ramp, 0.0)))
    return t, vdd * v


def test_frequency_known_clock():
    t, v = square(400e6, 30e-9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(400e6, rel=1e-4)


def test_frequency_last_periods_follows_a_step():
    t1, v1 = square(300e6, 20e-9)
    t2, v2 = square(600e6, 20e-9, delay=0.0)
    t = np.concatenate((t1, t2[1:] + 20e-9))
    v = np.concatenate((v1, v2[1:]))
    assert measure.frequency(t, v, 0.35, periods=5) == pytest.approx(600e6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.frequency(t, v, 0.35, periods=500)


def test_crossings_rise_and_fall_are_not_swapped():
    t, v = square(100e6, 25e-9, duty=0.3, delay=2e-9)
    rise = measure.crossings(t, v, 0.35, "rise")
    fall = measure.crossings(t, v, 0.35, "fall")
    assert rise[0] == pytest.approx(2e-9, abs=1e-12)
    assert fall[0] == pytest.approx(5e-9, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.35, "both")


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 10e-9
    assert measure.phase_errors(ref, ref + 100e-12) == pytest.approx(np.full(10, 100e-12))
    assert measure.phase_errors(ref, ref - 250e-12) == pytest.approx(np.full(10, -250e-12))


def test_phase_error_missing_partner_raises():
    ref = np.arange(10) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, np.array([50e-9 + 4e-9]))


def test_cycle_slip_counted():
    ref = np.arange(11) * 10e-9 + 1e-9
    fb = np.arange(10) * 10e-9 + 5e-9
    assert measure.cycle_slips(ref, fb) == 0
    assert measure.cycle_slips(ref, np.delete(fb, 4)) == 1
    assert measure.cycle_slips(ref, np.append(fb, 45.5e-9)) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lock_decision_takes_the_worst_cycle(order):
    ref = np.arange(40) * 10e-9
    errors = np.full(40, 10e-12)
    errors[-10] = 70e-12 * order
    locked, worst = measure.lock_decision(ref, ref + errors)
    assert not locked
    assert worst == pytest.approx(70e-12)
    errors[-10] = 40e-12 * order
    errors[-5] = -45e-12 * order
    locked, worst = measure.lock_decision(ref, ref + errors)
    assert locked
    assert worst == pytest.approx(45e-12)


def test_lock_decision_rejects_slip_and_short_run():
    ref = np.arange(40) * 10e-9
    fb = np.delete(ref + 5e-12, 30)
    assert measure.lock_decision(ref, fb)[0] is False
    with pytest.raises(measure.MeasureError):
        measure.lock_decision(ref[:10], ref[:10])


def test_count_per_cycle():
    ref = np.arange(6) * 10e-9
    ck = np.arange(100) * 2e-9 + 0.5e-9
    assert list(measure.count_per_cycle(ref, ck)) == [5, 5, 5, 5, 5]


def test_average_power_known_current():
    t = np.linspace(0, 10e-9, 1001)
    i = np.where(t < 5e-9, 2e-3, 0.0)
    assert measure.average_power(t, np.full_like(t, 1e-3), 0.7, 0, 10e-9) == pytest.approx(0.7e-3)
    assert measure.average_power(t, i, 0.7, 0, 10e-9) == pytest.approx(0.7e-3, rel=2e-3)
    assert measure.average_power(t, i, 0.7, 6e-9, 10e-9) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, i, 0.7, 5e-9, 20e-9)


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
])
def test_garbled_signal_raises(bad):
    with pytest.raises(measure.MeasureError):
        measure.frequency(*bad, 0.35)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    t = np.linspace(0, 1e-9, 5)
    np.savetxt(path, np.column_stack((t, t * 2, t, t * 3)))
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["b"] == pytest.approx(t * 3)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0 1 0 2\n1e-9 garbled 1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a", "b"])


def test_read_wrdata_drops_repeated_breakpoint(tmp_path):
    path = tmp_path / "wave.txt"
    t = np.array([0.0, 1e-12, 1e-12, 2e-12, 3e-12])
    v = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    np.savetxt(path, np.column_stack((t, v)))
    data = measure.read_wrdata(path, ["a"])
    assert list(data["time"]) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(data["a"]) == [0.0, 0.2, 0.3, 0.4]
    path.write_text("0 0\n2e-12 1\n1e-12 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def first_order(times, step=1e-9, tau=200e-9):
    return step * np.exp(-np.asarray(times) / tau)


def test_step_deviation_known_decay():
    t = np.arange(1, 101) * 10e-9
    assert measure.step_deviation_pct(t, first_order(t), first_order(t), 1e-9) == pytest.approx(0, abs=1e-9)
    # tau 200 ns against 400 ns: largest gap exp(-t/400n) - exp(-t/200n) is 25 % at t = 400n ln 2
    gap = measure.step_deviation_pct(t, first_order(t), first_order(t, tau=400e-9), 1e-9)
    assert gap == pytest.approx(25.0, abs=0.1)
    assert measure.step_deviation_pct(t, first_order(t, tau=400e-9), first_order(t), 1e-9) == pytest.approx(gap)
    # a response of the wrong sign is twice its own size off
    assert measure.step_deviation_pct(t, -first_order(t), first_order(t), 1e-9) == pytest.approx(
        200 * np.exp(-0.05), rel=1e-6)
    # a halved step doubles the figure
    assert measure.step_deviation_pct(t, first_order(t), first_order(t, tau=400e-9), 0.5e-9) == pytest.approx(2 * gap)


def test_step_deviation_garbled():
    t = np.arange(1, 11) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.step_deviation_pct(t, first_order(t)[:-1], first_order(t), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_deviation_pct(t, np.full(t.size, np.nan), first_order(t), 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_deviation_pct(t, first_order(t), first_order(t), 0.0)


def test_detector_errors_sign():
    ref = np.arange(5) * 10e-9 + 6e-9
    fb = ref - 1e-9
    # a late reference is a positive error at the detector
    assert measure.detector_errors(ref, fb) == pytest.approx([1e-9] * 5)
    assert measure.detector_errors(ref, ref + 0.3e-9) == pytest.approx([-0.3e-9] * 5)


def test_step_response_at_edges_window():
    ref = 6e-9 + np.arange(12) * 10e-9
    error = first_order(ref - ref[0])
    times, kept = measure.step_response_at_edges(ref, error, 100e-9)
    assert times == pytest.approx(np.arange(1, 11) * 10e-9)
    assert kept == pytest.approx(first_order(times))
    times, _ = measure.step_response_at_edges(ref, error, 100e-9, skip_first=False)
    assert times[0] == 0
    # a run shorter than the window fails
    with pytest.raises(measure.MeasureError):
        measure.step_response_at_edges(ref, error, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_response_at_edges(ref, error[:-1], 100e-9)


def test_pulse_widths_known_pulses():
    t = np.arange(0, 40e-9, 1e-12)
    v = np.zeros_like(t)
    for start, width in ((1e-9, 150e-12), (11e-9, 230e-12), (31e-9, 80e-12)):
        v[(t >= start) & (t < start + width)] = 0.7
    widths = measure.pulse_widths(t, v, 0.35, [0.5e-9, 10.5e-9, 20.5e-9, 30.5e-9], 2e-9)
    assert widths == pytest.approx([150e-12, 230e-12, 0, 80e-12], abs=2e-12)
    v[t > 39e-9] = 0.7
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(t, v, 0.35, [38.5e-9], 2e-9)


def test_window_threshold_brackets():
    widths = np.array([120, 140, 160, 180, 200, 220]) * 1e-12
    flags = widths > 170e-12
    assert measure.window_threshold(widths, flags) == pytest.approx((160e-12, 180e-12))
    # order of the cycles does not matter
    assert measure.window_threshold(widths[::-1], flags[::-1]) == pytest.approx((160e-12, 180e-12))


@pytest.mark.parametrize("flags", [[0, 0, 0], [1, 1, 1], [0, 1, 0]])
def test_window_threshold_fails_unless_bracketed(flags):
    with pytest.raises(measure.MeasureError):
        measure.window_threshold([100e-12, 150e-12, 200e-12], np.array(flags, dtype=bool))


def test_figure_lines_format_and_order():
    lines = measure.figure_lines({"cover_2g7_pct": 6.9081, "cpu_s": 1337.45}, ".4f")
    assert lines == ["cover_2g7_pct = 6.9081", "cpu_s = 1337.4500"]
    assert measure.figure_lines({"jitter_ps": 3.678153}, ".6g") == ["jitter_ps = 3.67815"]


@pytest.mark.parametrize("figures", [{"a": float("nan"), "b": 1.0}, {"a": 1.0, "b": float("inf")}])
def test_figure_lines_refuse_a_figure_that_is_not_finite(figures):
    with pytest.raises(measure.MeasureError, match="is not finite"):
        measure.figure_lines(figures)


def test_figure_lines_refuse_a_figure_that_is_not_a_number():
    with pytest.raises(TypeError):
        measure.figure_lines({"a": "garbled"})
