import numpy as np
import pytest

import measure
import ring_bias_design as rb

T = np.linspace(0.0, 10e-6, 10001)


def ramp(start, before, after, tau):
    return np.where(T < start, before, after + (before - after) * np.exp(-(T - start) / tau))


def test_bits_lsb_first():
    assert rb.bits(1) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert rb.bits(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert rb.bits(78) == [0, 1, 1, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        rb.bits(256)


def test_ramp_time_known_answer_both_ways():
    up = ramp(1e-6, 1.0, 1.01, 2e-6)
    down = ramp(1e-6, 1.01, 1.0, 2e-6)
    assert rb.ramp_time(T, up, 1e-6, 1.0, 1.01) == pytest.approx(2e-6, rel=2e-3)
    assert rb.ramp_time(T, down, 1e-6, 1.01, 1.0) == pytest.approx(2e-6, rel=2e-3)
    # a time constant half as long is read as such
    assert rb.ramp_time(T, ramp(1e-6, 1.0, 1.01, 1e-6), 1e-6, 1.0, 1.01) == pytest.approx(1e-6, rel=2e-3)


def test_ramp_time_never_reached_fails():
    flat = np.full_like(T, 1.0)
    with pytest.raises(measure.MeasureError):
        rb.ramp_time(T, flat, 1e-6, 1.0, 1.01)


def test_excursion_zero_for_a_clean_ramp():
    up = ramp(1e-6, 1.0, 1.01, 1e-6)
    assert rb.excursion_pct(T, up, 1e-6, 9e-6, 1.0, 1.01) == pytest.approx(0.0, abs=1e-12)


def test_excursion_bump_either_sign_and_direction():
    bump = 0.003 * np.exp(-((T - 3e-6) / 0.5e-6) ** 2)
    # an upward change that bumps above its end value by 0.3 % of 1.01 less the step left
    up = ramp(1e-6, 1.0, 1.01, 0.2e-6) + bump
    expected = (1.01 + 0.003 - 1.01) / 1.01 * 100
    assert rb.excursion_pct(T, up, 1e-6, 9e-6, 1.0, 1.01) == pytest.approx(expected, rel=1e-3)
    # a downward change that dips below its end value by the same
    down = ramp(1e-6, 1.01, 1.0, 0.2e-6) - bump
    assert rb.excursion_pct(T, down, 1e-6, 9e-6, 1.01, 1.0) == pytest.approx(0.3, rel=1e-3)
    # a dip below the start value of an upward change counts as well
    back = ramp(1e-6, 1.0, 1.01, 0.2e-6) - 5 * bump
    assert rb.excursion_pct(T, back, 1e-6, 9e-6, 1.0, 1.01) == pytest.approx(0.5 / 1.01, rel=1e-3)


def test_settle_error():
    i = ramp(0.0, 0.0, 2.0, 0.1e-6)
    assert rb.settle_error_pct(T, i, 0.3e-6, 2.0) == pytest.approx(100 * np.exp(-3), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        rb.settle_error_pct(T, i, 20e-6, 2.0)


def test_parse_rows_scales_to_one_stage():
    text = "ROW 0.35 128 0 0.27 0.38 0.0405 0.0396 0.0028\nother line\n"
    (row,) = rb.parse_rows(text, 1)
    assert row["code"] == 128 and row["preset"] == 0
    assert row["i_n"] == pytest.approx(0.0405 / 9)
    assert row["idd"] == pytest.approx(0.0028)


def test_parse_rows_garbled_or_missing():
    with pytest.raises(measure.MeasureError):
        rb.parse_rows("ROW 0.35 128 0 0.27 nan 0.04 0.04 0.002\n", 1)
    with pytest.raises(measure.MeasureError):
        rb.parse_rows("ROW 0.35 128 0 0.27\n", 1)
    with pytest.raises(measure.MeasureError):
        rb.parse_rows("ROW 0.35 128 0 0.27 0.38 0.04 0.04 0.002\n", 2)


def test_compare_rows_worst_in_either_order():
    old = [dict(vctrl=0.35, code=c, preset=0, vbp=0.3, vbn=0.4, i_n=1.0, i_p=1.0, idd=1.0) for c in (0, 128)]
    new = [dict(old[0], i_n=1.002), dict(old[1], i_n=0.995)]
    assert rb.compare_rows(old, new)["i_n"] == pytest.approx(0.5)
    assert rb.compare_rows(old, new[::-1])["i_n"] == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        rb.compare_rows(old[:1], new)


def test_logic_wave_edges():
    wave = rb.logic_wave([(0.0, 0), (1e-6, 1), (2e-6, 1), (3e-6, 0)], lambda s: s, 0.7)
    values = [float(x) for x in wave[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert levels[0] == 0 and levels[-1] == 0
    assert max(levels) == pytest.approx(0.7)
    # the rise starts at 1 us and ends one edge later, the fall at 3 us
    assert times[levels.index(0.7)] == pytest.approx(1e-6 + rb.EDGE)


def test_carry_events_one_pair_up_and_back():
    events, stop, changes = rb.carry_events((63, 64), 10e-6)
    assert events == [(0.0, 63, 0), (10e-6, 64, 0), (20e-6, 63, 0)]
    assert stop == pytest.approx(30e-6)
    assert changes == [pytest.approx(10e-6), pytest.approx(20e-6)]


def test_carry_figures_split_step_and_ramp():
    # a rise at 1 us: 20 % at once, the rest with 0.5 us, no excursion
    step = np.where(T < 1e-6, 1.0, 1.0 + 0.01 * (0.2 + 0.8 * (1 - np.exp(-(T - 1e-6) / 0.5e-6))))
    data = dict(time=T, i_n=step, i_p=step)
    fig = rb.carry_figures(data, [1e-6], 9e-6 - 1e-9)
    assert fig["i_n_excursion_pct"] == pytest.approx(0.0, abs=1e-9)
    # the share read 50 ns after the change holds the step and 0.1 time constants of the ramp
    assert fig["i_n_abrupt_share_max"] == pytest.approx(0.2 + 0.8 * (1 - np.exp(-0.1)), rel=1e-3)
    assert fig["i_n_tau_max_us"] == pytest.approx(0.5, rel=0.02)


def test_carry_figures_step_the_wrong_way():
    # a fall at 1 us that first jumps up by 0.05 % of the current, then ramps down by 1 %
    fall = np.where(T < 1e-6, 1.01, 1.0 + 0.0105 * np.exp(-(T - 1e-6) / 2e-6))
    data = dict(time=T, i_n=fall, i_p=ramp(1e-6, 1.01, 1.0, 2e-6))
    fig = rb.carry_figures(data, [1e-6], 9e-6 - 1e-9)
    assert fig["i_n_excursion_pct"] == pytest.approx(0.05, rel=0.05)
    assert fig["i_n_abrupt_share_min"] < 0 < fig["i_p_abrupt_share_min"]
    assert fig["i_p_excursion_pct"] == pytest.approx(0.0, abs=1e-4)


def test_merge_carry_figures_worst_in_either_order():
    a = dict(x_excursion_pct=0.1, x_abrupt_share_min=0.02, x_abrupt_share_max=0.05,
             x_tau_min_us=6.0, x_tau_max_us=6.5)
    b = dict(x_excursion_pct=0.3, x_abrupt_share_min=-0.01, x_abrupt_share_max=0.03,
             x_tau_min_us=6.2, x_tau_max_us=7.0)
    for parts in ([a, b], [b, a]):
        out = rb.merge_carry_figures(parts)
        assert out == dict(x_excursion_pct=0.3, x_abrupt_share_min=-0.01, x_abrupt_share_max=0.05,
                           x_tau_min_us=6.0, x_tau_max_us=7.0)
    with pytest.raises(measure.MeasureError):
        rb.merge_carry_figures([])


def test_step_change_known_answer_both_signs():
    # 2 % down at once, then on to 4 % down with a 10 ns time constant, from 1 mA
    t = np.linspace(0.0, 200e-9, 20001)
    fall = np.where(t < 100e-9, 1e-3, 1e-3 * (0.96 + 0.02 * np.exp(-(t - 100e-9) / 10e-9)))
    rise = 2e-3 - fall
    five, fifty = rb.step_change_pct(t, fall, 100e-9, (5e-9, 50e-9))
    assert five == pytest.approx(-4 + 2 * np.exp(-0.5), abs=0.01)
    assert fifty == pytest.approx(-4 + 2 * np.exp(-5), abs=0.01)
    up = rb.step_change_pct(t, rise, 100e-9, (50e-9,))[0]
    assert up == pytest.approx(4 - 2 * np.exp(-5), abs=0.01)


def test_step_change_fails_outside_run_and_on_zero():
    t = np.linspace(0.0, 120e-9, 1201)
    i = np.full_like(t, 1e-3)
    with pytest.raises(measure.MeasureError):
        rb.step_change_pct(t, i, 100e-9, (50e-9,))
    with pytest.raises(measure.MeasureError):
        rb.step_change_pct(t, np.zeros_like(t), 100e-9, (5e-9,))


def test_sag_deck_steps_both_supplies_and_drain_level():
    deck = "Vddb vddb 0 {vdd}\nVddl vddl 0 {vdd}\nVh hdd 0 {vdd/2}\n"
    out = rb.sag_deck(deck, 0.7, 0.02)
    assert "{vdd}" not in out
    assert "Vddb vddb 0 pwl(0.000000e+00 0.7 1.000000e-07 0.7 1.002000e-07 0.68)" in out
    assert "Vh hdd 0 pwl(0.000000e+00 0.35 1.000000e-07 0.35 1.002000e-07 0.34)" in out
    with pytest.raises(Exception):
        rb.sag_deck(deck.replace("Vddl vddl 0 {vdd}\n", ""), 0.7, 0.02)
