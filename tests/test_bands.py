import numpy as np
import pytest

import bands

# three bands, frequencies in MHz at VCTRL 0.20, 0.35, 0.50
LOW = [560.0, 500.0, 450.0]
MID = [600.0, 535.0, 480.0]
HIGH = [640.0, 570.0, 510.0]


def test_cover_known_answer():
    # band 1 holds 520 MHz: min(570 - 520, 520 - 500) = 20, so 3.846 %
    assert bands.cover_pct(LOW, MID, HIGH, 520.0) == pytest.approx(20 / 520 * 100, abs=1e-9)


def test_cover_negative_outside_every_band():
    # 700 MHz is 60 above the fastest band's top
    assert bands.cover_pct(LOW, MID, HIGH, 700.0) == pytest.approx(-60 / 700 * 100, abs=1e-9)


def test_cover_picks_best_band_in_either_order():
    # 507 MHz: band 1 gives min(63, 7) = 7, band 2 only min(3, 57) = 3
    expected = 7 / 507 * 100
    assert bands.cover_pct(LOW, MID, HIGH, 507.0) == pytest.approx(expected, abs=1e-9)
    assert bands.cover_pct(LOW[::-1], MID[::-1], HIGH[::-1], 507.0) == pytest.approx(expected, abs=1e-9)


def test_overlap_known_answer():
    # pair 0-1: overlap 570 - 560 = 10 over the mean of the limit steps (60 + 70) / 2 = 65,
    # pair 1-2: 510 - 500 = 10 over (50 + 60) / 2 = 55
    assert bands.overlap_pct(LOW, HIGH) == pytest.approx(10 / 65 * 100, abs=1e-9)


def test_overlap_worst_pair_in_either_order():
    assert bands.overlap_pct(LOW[::-1], HIGH[::-1]) == pytest.approx(10 / 65 * 100, abs=1e-9)
    high = [640.0, 570.0, 505.0]
    # pair 1-2: 505 - 500 = 5 over (50 + 65) / 2 = 57.5
    assert bands.overlap_pct(LOW, high) == pytest.approx(5 / 57.5 * 100, abs=1e-9)
    assert bands.overlap_pct(LOW[::-1], high[::-1]) == pytest.approx(5 / 57.5 * 100, abs=1e-9)


def test_overlap_negative_for_a_gap():
    low = [575.0, 500.0, 450.0]
    # pair 0-1: 570 - 575 = -5 over (75 + 70) / 2 = 72.5
    assert bands.overlap_pct(low, HIGH) == pytest.approx(-5 / 72.5 * 100, abs=1e-9)


def test_overlap_fails_on_limits_swapped_or_garbled():
    with pytest.raises(bands.BandError):
        bands.overlap_pct(HIGH, LOW)
    with pytest.raises(bands.BandError):
        bands.overlap_pct(LOW, HIGH[:2])
    with pytest.raises(bands.BandError):
        bands.overlap_pct(LOW, [640.0, float("nan"), 510.0])


def test_mid_estimate_is_the_geometric_mean():
    assert bands.mid_estimate([400.0, 100.0], [900.0, 400.0]) == pytest.approx([600.0, 200.0])
    with pytest.raises(bands.BandError):
        bands.mid_estimate([400.0, 100.0], [300.0, 400.0])


def test_reach_known_answer():
    # nearest band to 530 is band 1: reach min(35, 35) / 535, larger step 65 / 535, N = 4
    expected = 35 / 535 * 100 - (65 / 535 * 100 / 2 + 2 / 128 * 100)
    assert bands.reach_pct(LOW, MID, HIGH, 530.0, 4) == pytest.approx(expected, abs=1e-9)


def test_reach_takes_the_shorter_side():
    low = [560.0, 520.0, 450.0]
    expected = 15 / 535 * 100 - (65 / 535 * 100 / 2 + 2 / 96 * 100)
    assert bands.reach_pct(low, MID, HIGH, 530.0, 3) == pytest.approx(expected, abs=1e-9)
    high = [640.0, 550.0, 510.0]
    expected = 15 / 535 * 100 - (65 / 535 * 100 / 2 + 2 / 96 * 100)
    assert bands.reach_pct(LOW, MID, high, 530.0, 3) == pytest.approx(expected, abs=1e-9)


def test_reach_end_band_has_one_neighbour():
    expected = 40 / 600 * 100 - (65 / 600 * 100 / 2 + 2 / 160 * 100)
    assert bands.reach_pct(LOW, MID, HIGH, 610.0, 5) == pytest.approx(expected, abs=1e-9)


def test_lock_point_linear_band():
    code, vlock, kvco, kvco_per_f = bands.lock_point(LOW, MID, HIGH, 520.0)
    # band 1 is linear at 70/0.3 MHz per volt, 520 MHz sits at 0.20 + 20/70*0.3 V
    assert code == 1
    assert vlock == pytest.approx(0.20 + 20 / 70 * 0.3, abs=1e-9)
    assert kvco == pytest.approx(70 / 0.3, rel=1e-9)
    assert kvco_per_f == pytest.approx(70 / 0.3 / 520, rel=1e-9)


def test_lock_point_uncovered_raises():
    with pytest.raises(bands.BandError):
        bands.lock_point(LOW, MID, HIGH, 700.0)


@pytest.mark.parametrize("column", [0, 1, 2])
def test_nan_raises(column):
    data = [list(LOW), list(MID), list(HIGH)]
    data[column][1] = float("nan")
    with pytest.raises(bands.BandError):
        bands.cover_pct(*data, 520.0)
    with pytest.raises(bands.BandError):
        bands.reach_pct(*data, 520.0, 4)


def test_wrong_length_raises():
    with pytest.raises(bands.BandError):
        bands.reach_pct(LOW, MID[:2], HIGH, 520.0, 4)


def test_empty_raises():
    with pytest.raises(bands.BandError):
        bands.cover_pct([], [], [], 520.0)
    with pytest.raises(bands.BandError):
        bands.overlap_pct(np.array([]), np.array([]))


def _taps(period, phases, stop=10e-9, points=20001):
    t = np.linspace(0, stop, points)
    return t, [np.sin(2 * np.pi * (t / period - p)) for p in phases]


def test_tap_frequency_known_answer():
    # 2 ns period, nine taps a ninth of a period apart
    t, taps = _taps(2e-9, [k / 9 for k in range(9)])
    assert bands.tap_frequency(t, taps, 0.0, 1e-9, 9e-9) == pytest.approx(500e6, rel=1e-4)


def test_tap_frequency_needs_little_more_than_one_period():
    # 2.3 ns of window on a 2 ns ring: one tap alone could miss a whole period
    t, taps = _taps(2e-9, [k / 9 for k in range(9)])
    assert bands.tap_frequency(t, taps, 0.0, 3.05e-9, 5.35e-9) == pytest.approx(500e6, rel=1e-4)


def test_tap_frequency_no_whole_period_raises():
    t, taps = _taps(2e-9, [0.0])
    with pytest.raises(bands.BandError):
        bands.tap_frequency(t, taps, 0.0, 3.1e-9, 4.9e-9)


def test_tap_frequency_garbled_input_raises():
    t, taps = _taps(2e-9, [0.0, 0.5])
    taps[1] = taps[1][:-1]
    with pytest.raises(bands.BandError):
        bands.tap_frequency(t, taps, 0.0, 1e-9, 9e-9)
    t2, taps2 = _taps(2e-9, [0.0])
    taps2[0][100] = np.nan
    with pytest.raises(bands.BandError):
        bands.tap_frequency(t2, taps2, 0.0, 1e-9, 9e-9)


def test_kvco_per_f_known_answer_and_sign():
    # 400 to 410 MHz over 40 mV: 250 MHz/V at sqrt(400*410) MHz
    expected = 10e6 / 0.04 / np.sqrt(400e6 * 410e6)
    assert bands.kvco_per_f(0.26, 400e6, 0.30, 410e6) == pytest.approx(expected, rel=1e-12)
    assert bands.kvco_per_f(0.26, 410e6, 0.30, 400e6) == pytest.approx(-expected, rel=1e-12)


def test_kvco_per_f_swapped_voltages_raise():
    with pytest.raises(bands.BandError):
        bands.kvco_per_f(0.30, 400e6, 0.26, 410e6)
    with pytest.raises(bands.BandError):
        bands.kvco_per_f(0.26, float("nan"), 0.30, 410e6)


def test_nearest_band_either_order():
    assert bands.nearest_band(MID, 530.0) == 1
    assert bands.nearest_band(MID[::-1], 530.0) == 1
    assert bands.nearest_band(MID, 610.0) == 0
    assert bands.nearest_band(MID[::-1], 610.0) == 2


def test_nearest_code_of_measured_codes():
    assert bands.nearest_code([12, 11, 10], [480.0, 495.0, 512.0], 500.0) == 11
    assert bands.nearest_code([10, 11, 12], [512.0, 495.0, 480.0], 510.0) == 10
    with pytest.raises(bands.BandError):
        bands.nearest_code([10, 11], [512.0], 500.0)


def test_ctr_response_known_answer():
    # f rises by 20 % for 44 % more current: ln 1.2 / ln 1.44 = 0.5
    assert bands.ctr_response(400.0, 480.0, 1.0, 1.44) == pytest.approx(0.5, abs=1e-12)
    # either order of the two points gives the same response
    assert bands.ctr_response(480.0, 400.0, 1.44, 1.0) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(bands.BandError):
        bands.ctr_response(400.0, 484.0, 1.0, 1.0)
    with pytest.raises(bands.BandError):
        bands.ctr_response(400.0, float("nan"), 1.0, 1.44)


def test_ctr_steps_linear_dac():
    # 392 + code LSB: the largest step is 1/392 at code 0, the smallest 1/646 at the top
    current = (392 + np.arange(256)) * 1e-6
    largest, smallest = bands.ctr_steps_pct(current, 0.8)
    assert largest == pytest.approx(100 / 392 * 0.8, rel=1e-9)
    assert smallest == pytest.approx(100 / 646 * 0.8, rel=1e-9)


def test_ctr_steps_catch_a_backward_step():
    current = (392 + np.arange(256)) * 1e-6
    current[128] = current[126]
    largest, smallest = bands.ctr_steps_pct(current, 1.0)
    assert smallest < 0
    assert largest == pytest.approx((current[129] / current[128] - 1) * 100, rel=1e-9)


def test_ctr_steps_garbled_input_fails():
    with pytest.raises(bands.BandError):
        bands.ctr_steps_pct(np.ones(255), 1.0)
    current = np.ones(256)
    current[7] = np.nan
    with pytest.raises(bands.BandError):
        bands.ctr_steps_pct(current, 1.0)
    with pytest.raises(bands.BandError):
        bands.ctr_steps_pct(np.arange(1, 257.0), -0.5)


def test_ctr_range_sign():
    assert bands.ctr_range_pct(375.0, 500.0) == pytest.approx(-25.0, abs=1e-12)
    assert bands.ctr_range_pct(625.0, 500.0) == pytest.approx(25.0, abs=1e-12)


def test_drift_margin_takes_the_nearer_end():
    # 500 MHz inside 380 to 610 MHz: margins 110 and 120, so 22 %
    assert bands.drift_margin_pct(380.0, 610.0, 500.0) == pytest.approx(22.0, abs=1e-12)
    assert bands.drift_margin_pct(390.0, 610.0, 500.0) == pytest.approx(22.0, abs=1e-12)
    assert bands.drift_margin_pct(380.0, 590.0, 500.0) == pytest.approx(18.0, abs=1e-12)
    # out of reach is negative
    assert bands.drift_margin_pct(520.0, 700.0, 500.0) == pytest.approx(-4.0, abs=1e-12)


def test_drift_margin_swapped_ends_fail():
    with pytest.raises(bands.BandError):
        bands.drift_margin_pct(610.0, 380.0, 500.0)
    with pytest.raises(bands.BandError):
        bands.drift_margin_pct(float("nan"), 610.0, 500.0)


def test_pushing_known_answer_factor_and_sign():
    # a 20 mV sag takes 500 MHz to 494.5 MHz: -1.1 % for -20 mV, 0.55 % per 10 mV
    assert bands.pushing_pct(500e6, 494.5e6, -0.02) == pytest.approx(0.55, rel=1e-9)
    # the same change for a 10 mV sag is twice the pushing
    assert bands.pushing_pct(500e6, 494.5e6, -0.01) == pytest.approx(1.10, rel=1e-9)
    # a ring that slows when VDD rises pushes the other way, and a swapped pair flips the sign
    assert bands.pushing_pct(500e6, 494.5e6, 0.02) == pytest.approx(-0.55, rel=1e-9)
    assert bands.pushing_pct(494.5e6, 500e6, -0.02) < 0


@pytest.mark.parametrize("args", [(0.0, 494.5e6, -0.02), (500e6, float("nan"), -0.02),
                                  (500e6, 494.5e6, 0.0), (500e6, -1.0, -0.02)])
def test_pushing_garbled_input_fails(args):
    with pytest.raises(bands.BandError):
        bands.pushing_pct(*args)


def test_best_cover_band_known_answer_in_either_order():
    # 507 MHz: band 1 holds it by min(63, 7) = 7, band 2 by min(3, 57) = 3
    assert bands.best_cover_band(LOW, HIGH, 507.0) == (1, pytest.approx(7.0))
    assert bands.best_cover_band(LOW[::-1], HIGH[::-1], 507.0) == (1, pytest.approx(7.0))
    # 700 MHz lies 60 above the fastest band
    assert bands.best_cover_band(LOW, HIGH, 700.0) == (0, pytest.approx(-60.0))


def test_log_interp_is_exact_for_a_cubic_log():
    volts = [0.24, 0.32, 0.38, 0.46]

    def f(v):
        x = v - 0.35
        return 400e6 * np.exp(0.55 * x - 0.2 * x ** 2 - 1.5 * x ** 3)

    freqs = [f(v) for v in volts]
    for v in (0.28, 0.35, 0.42, 0.21):
        assert bands.log_interp(volts, freqs, v) == pytest.approx(f(v), rel=1e-9)
    # the order of the points does not matter
    assert bands.log_interp(volts[::-1], freqs[::-1], 0.35) == pytest.approx(f(0.35), rel=1e-9)
    # two points: ln f linear, so the middle is the geometric mean
    assert bands.log_interp([0.2, 0.5], [400.0, 900.0], 0.35) == pytest.approx(600.0)


def test_log_interp_garbled_input_fails():
    with pytest.raises(bands.BandError):
        bands.log_interp([0.24], [1.0], 0.28)
    with pytest.raises(bands.BandError):
        bands.log_interp([0.24, 0.32, 0.38], [1.0, 2.0], 0.28)
    with pytest.raises(bands.BandError):
        bands.log_interp([0.24, 0.24, 0.38], [1.0, 2.0, 3.0], 0.28)
    with pytest.raises(bands.BandError):
        bands.log_interp([0.24, 0.32, 0.38], [1.0, -2.0, 3.0], 0.28)
    with pytest.raises(bands.BandError):
        bands.log_interp([0.24, 0.32, 0.38], [1.0, float("nan"), 3.0], 0.28)


def test_bound_known_answer_and_direction():
    # 4.5 GHz at 0.28 V, the ring 10 % faster at VDD: 4.95 GHz; 20 % slower at VSS: 3.6 GHz
    assert bands.bound_hz(4.5e9, 550e6, 500e6) == pytest.approx(4.95e9)
    assert bands.bound_hz(4.5e9, 400e6, 500e6) == pytest.approx(3.6e9)
    # rail and edge swapped give the reciprocal ratio, not the same figure
    assert bands.bound_hz(4.5e9, 500e6, 550e6) == pytest.approx(4.5e9 / 1.1)
    for args in ((4.5e9, 0.0, 500e6), (4.5e9, 550e6, float("nan")), (-1.0, 550e6, 500e6)):
        with pytest.raises(bands.BandError):
            bands.bound_hz(*args)
