import numpy as np
import pytest

import devmeasure
from devmeasure import MeasureError

VDD = 0.7


def clock(times, stop, high, edge=10e-12, step=0.5e-12, vdd=VDD):
    """Trapezoidal pulses whose rising edges are centred on `times`, each `high` wide at 50 %."""
    t = np.arange(0.0, stop, step)
    v = np.zeros_like(t)
    for begin in times:
        up = np.clip((t - begin + edge / 2) / edge, 0, 1)
        down = np.clip((t - begin - high + edge / 2) / edge, 0, 1)
        v += up - down
    return t, vdd * v


def write_wrdata(path, t, columns):
    """A file as ngspice wrdata writes it: a time column before each vector."""
    table = np.column_stack([x for column in columns for x in (t, column)])
    np.savetxt(path, table, fmt="%.12e")
    return path


def combiner_file(path, ckc, ivddc, t0, t1, t):
    zero = np.zeros_like(t)
    return write_wrdata(path / "combiner_tb.txt", t, [ckc, ivddc, t0, t1, zero, zero, zero])


# duty, delay, edges

def test_duty_of_a_thirty_percent_clock():
    period = 222.2e-12
    t, v = clock(np.arange(20) * period, 20 * period, 0.3 * period)
    found = devmeasure.duty(t, v, VDD / 2, 2e-9, 4e-9)
    assert found["duty_pct"] == pytest.approx(30.0, abs=0.01)
    assert found["period_ps"] == pytest.approx(222.2, abs=0.01)


def test_duty_counts_whole_periods_only():
    period = 1e-9
    t, v = clock(np.arange(6) * period + 0.2e-9, 6e-9, 0.6e-9)
    assert devmeasure.duty(t, v, VDD / 2, 0.0, 6e-9)["periods"] == 5
    with pytest.raises(MeasureError):
        devmeasure.duty(t, v, VDD / 2, 0.0, 1.1e-9)


def test_delay_takes_the_next_target_edge_of_the_named_kind():
    period = 2e-9
    starts = np.arange(5) * period + 0.1e-9
    t, source = clock(starts, 10e-9, 1e-9)
    _, target = clock(starts + 40e-12, 10e-9, 0.1e-9)
    rise = devmeasure.delays(t, source, target, VDD / 2, 0.0, 10e-9)
    assert rise == pytest.approx(np.full(5, 40e-12), abs=0.05e-12)
    fall = devmeasure.delays(t, source, target, VDD / 2, 0.0, 10e-9, target_edge="fall")
    assert fall == pytest.approx(np.full(5, 140e-12), abs=0.05e-12)
    # from the falling source edge the next target rise is a period later less the high time
    late = devmeasure.delays(t, source, target, VDD / 2, 0.0, 10e-9, source_edge="fall")
    assert late == pytest.approx(np.full(4, 1040e-12), abs=0.05e-12)


def test_delay_limit_and_unequal_delays_in_both_orders():
    period = 2e-9
    starts = np.arange(4) * period + 0.1e-9
    t, source = clock(starts, 8e-9, 1e-9)
    for shifts in ([30e-12, 80e-12, 30e-12, 30e-12], [80e-12, 30e-12, 30e-12, 30e-12]):
        _, target = clock(starts + np.array(shifts), 8e-9, 0.1e-9)
        found = devmeasure.delays(t, source, target, VDD / 2, 0.0, 8e-9)
        assert found.min() == pytest.approx(30e-12, abs=0.05e-12)
        assert found.max() == pytest.approx(80e-12, abs=0.05e-12)
        assert devmeasure.delays(t, source, target, VDD / 2, 0.0, 8e-9, within=50e-12).size == 3
    with pytest.raises(MeasureError):
        devmeasure.delays(t, source, target, VDD / 2, 0.0, 8e-9, within=10e-12)


def test_delay_to_any_edge():
    t, source = clock([1e-9, 3e-9], 5e-9, 1e-9)
    _, target = clock([0.2e-9], 5e-9, 0.87e-9)
    # the target falls 70 ps after the first source edge and never moves after the second
    found = devmeasure.delays(t, source, target, VDD / 2, 0.0, 5e-9, target_edge="any", within=1e-9)
    assert found == pytest.approx([70e-12], abs=0.05e-12)


def test_edge_times_are_not_swapped():
    t = np.arange(0, 2e-9, 0.1e-12)
    # 0 to 100 % in 50 ps up and 100 ps down, so 20 to 80 % takes 30 and 60 ps
    v = VDD * np.interp(t, [0, 0.5e-9, 0.55e-9, 1.2e-9, 1.3e-9], [0, 0, 1, 1, 0])
    found = devmeasure.edge_times(t, v, 0.2 * VDD, 0.8 * VDD, 0.0, 2e-9)
    assert found["rise"] == pytest.approx([30e-12], abs=0.05e-12)
    assert found["fall"] == pytest.approx([60e-12], abs=0.05e-12)
    with pytest.raises(MeasureError):
        devmeasure.edge_times(t, v, 0.2 * VDD, 0.8 * VDD, 0.0, 0.4e-9)


# spacing and mismatch

@pytest.mark.parametrize("extra, worst", [([0.4e-12, -0.9e-12], -0.9e-12), ([-0.9e-12, 0.4e-12], -0.9e-12),
                                          ([0.9e-12, -0.4e-12], 0.9e-12), ([-0.4e-12, 0.9e-12], 0.9e-12)])
def test_spacing_worst_keeps_its_sign_in_both_orders(extra, worst):
    nominal = 1 / 4.5e9
    spacings = np.full(12, nominal)
    spacings[3:5] += extra
    t, v = clock(np.concatenate(([0.1e-9], 0.1e-9 + np.cumsum(spacings))), 3.3e-9, 100e-12, step=0.05e-12)
    errors = devmeasure.spacing_errors(t, v, VDD / 2, 4.5e9, 0.0, 3.3e-9)
    assert errors[np.argmax(np.abs(errors))] == pytest.approx(worst, abs=0.01e-12)
    assert np.sqrt(np.mean(errors ** 2)) == pytest.approx(np.sqrt((0.4e-12 ** 2 + 0.9e-12 ** 2) / 12), rel=0.02)


def test_path_delays_in_firing_order():
    period = 1.8e-9
    # taps listed out of firing order: tap a fires at 0.6 ns, b at 0, c at 1.2 ns
    firing = {"a": 0.6e-9, "b": 0.0, "c": 1.2e-9}
    delay = {"a": 20e-12, "b": 16e-12, "c": 18e-12}
    stop = 4 * period
    t, out = clock([firing[k] + delay[k] + n * period + 0.1e-9 for k in "abc" for n in range(4)], stop, 100e-12)
    taps = [clock([firing[k] + n * period + 0.1e-9 for n in range(4)], stop, 0.9e-9)[1] for k in "abc"]
    found = devmeasure.path_delays(t, taps, out, VDD / 2, period, stop)
    assert found == pytest.approx([16e-12, 20e-12, 18e-12], abs=0.05e-12)


def test_mismatch_spread_of_known_paths():
    paths = [[16e-12, 17e-12, 18e-12], [20e-12, 18e-12, 19e-12]]
    spacings = [[1e-12, 1e-12, -2e-12], [-2e-12, 1e-12]]
    found = devmeasure.mismatch(paths, spacings)
    # deviations about each seed's own mean: -1, 0, +1 and +1, -1, 0 ps, four degrees of freedom
    assert found["path_sigma_ps"] == pytest.approx(np.sqrt(4 / 4), rel=1e-9)
    assert found["spacing_error_rms_ps"] == pytest.approx(np.sqrt(11 / 5), rel=1e-9)
    assert found["spacing_error_worst_ps"] == pytest.approx(-2.0)
    assert found["paths"] == 6 and found["spacings"] == 5 and found["seeds"] == 2


@pytest.mark.parametrize("spacings, worst", [([[0.5e-12, 3e-12], [-1e-12]], 3.0), ([[-1e-12], [0.5e-12, 3e-12]], 3.0),
                                             ([[0.5e-12, -3e-12], [1e-12]], -3.0), ([[1e-12], [-3e-12, 0.5e-12]], -3.0)])
def test_mismatch_worst_in_both_orders(spacings, worst):
    paths = [[10e-12, 11e-12], [10e-12, 12e-12]]
    assert devmeasure.mismatch(paths, spacings)["spacing_error_worst_ps"] == pytest.approx(worst)


def test_mismatch_needs_two_seeds_and_finite_values():
    with pytest.raises(MeasureError):
        devmeasure.mismatch([[1e-12, 2e-12]], [[0.0]])
    with pytest.raises(MeasureError):
        devmeasure.mismatch([[1e-12, 2e-12], [1e-12, np.nan]], [[0.0], [0.0]])
    with pytest.raises(MeasureError):
        devmeasure.mismatch([[1e-12, 2e-12], [1e-12, 3e-12]], [[0.0], [np.nan]])


def test_cli_mismatch_over_seed_files(tmp_path, capsys):
    period = 1 / 4.5e9
    stop = 2.4e-9
    files = []
    for seed, shift in enumerate(([0.0, 1e-12, -1e-12], [2e-12, 2e-12, 2e-12]), start=1):
        taps = [0.1e-9 + k * 3 * period for k in range(3)]
        edges = [tap + 20e-12 + shift[k] + n * 9 * period for n in range(2) for k, tap in enumerate(taps)]
        t, ckc = clock(edges, stop, 100e-12)
        tap_waves = [clock([tap + n * 9 * period for n in range(2)], stop, 1e-9)[1] for tap in taps]
        tap_waves += [np.zeros_like(t)] * 6
        files.append(str(write_wrdata(tmp_path / f"mcseed{seed}", t, [ckc] + tap_waves)))
    args = ["mismatch"] + files + ["--vdd", "0.7", "--taps", "t0,t1,t2", "--to", "ckc", "--frequency", "1.5e9"]
    assert devmeasure.main(args) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # seed 1 alone spreads: deviations 0, +1, -1 ps over four degrees of freedom
    assert float(out["path_sigma_ps"]) == pytest.approx(np.sqrt(2 / 4), abs=0.01)
    # seed 1 spaces its edges +1, -2 and +1 ps off, seed 2 not at all
    assert float(out["spacing_error_worst_ps"]) == pytest.approx(-2.0, abs=0.01)


# ripple, mean, peak, pulses

def test_ripple_after_the_quadratic():
    # Over thirteen periods the ripple is not quite orthogonal to the ramp of the fit, which
    # adds about 6 % to its peak-to-peak, so the tolerance is 10 %.
    stop = 32e-9 + 13 / 4.5e9
    t = np.linspace(32e-9, stop, 30001)
    slow = 0.35 + 2e-3 * (t - 32e-9) / 3e-9 - 1e-3 * ((t - 32e-9) / 3e-9) ** 2
    v = slow + 0.1e-3 * np.sin(2 * np.pi * 4.5e9 * t)
    assert devmeasure.ripple(t, v, 32e-9, stop) == pytest.approx(0.2e-3, rel=0.1)


def test_mean_of_a_clock_is_its_duty_times_vdd():
    period = 1e-9
    t, v = clock(np.arange(10) * period + 0.05e-9, 10e-9, 0.3e-9, edge=1e-12)
    assert devmeasure.mean_value(t, v, 2.05e-9, 8.05e-9) == pytest.approx(0.3 * VDD, rel=2e-3)


@pytest.mark.parametrize("first, second, expected", [(3e-3, -5e-3, -5e-3), (-5e-3, 3e-3, -5e-3),
                                                     (5e-3, -3e-3, 5e-3), (-3e-3, 5e-3, 5e-3)])
def test_peak_keeps_sign_in_both_orders(first, second, expected):
    t = np.linspace(0, 1e-9, 101)
    v = np.zeros_like(t)
    v[20], v[70] = first, second
    assert devmeasure.peak(t, v, 0.0, 1e-9) == pytest.approx(expected)


def test_pulses_counts_full_swing_and_widths():
    t, v = clock([0.5e-9, 0.8e-9, 1.1e-9], 2e-9, 110e-12)
    # a runt that reaches 60 % of the supply
    v += 0.6 * VDD * np.clip(1 - np.abs(t - 1.5e-9) / 40e-12, 0, 1)
    found = devmeasure.pulses(t, v, VDD, 0.0, 2e-9)
    assert found["pulses"] == 4 and found["full_swing"] == 3
    assert found["first_rise_ns"] == pytest.approx(0.5, abs=1e-4)
    # the runt falls through 50 % a sixth of its 40 ps half-width after its peak
    assert found["last_fall_ns"] == pytest.approx(1.5 + 0.04 / 6, abs=1e-4)
    assert found["widths_ps"][:3] == pytest.approx([110, 110, 110], abs=0.05)


# files and the command line

def test_cli_figures_from_a_combiner_file(tmp_path, capsys):
    period = 1 / 4.5e9
    t, ckc = clock(np.arange(20) * period + 0.05e-9, 20 * period, 0.52 * period)
    _, t0 = clock(np.arange(3) * 9 * period + 0.05e-9 - 16e-12, 20 * period, 4.5 * period)
    ivddc = np.full_like(t, -0.1e-3)
    path = combiner_file(tmp_path, ckc, ivddc, t0, t0, t)
    assert devmeasure.main(["duty", str(path), "--corner", "tt", "--signal", "ckc", "--span", "3n"]) == 0
    assert devmeasure.main(["power", str(path), "--corner", "tt", "--signal", "ivddc", "--span", "3n"]) == 0
    assert devmeasure.main(["delay", str(path), "--corner", "tt", "--signal", "t0", "--to", "ckc"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["duty_pct"]) == pytest.approx(52.0, abs=0.02)
    # the supply source carries -0.1 mA, so the block draws +70 uW at 0.70 V
    assert float(out["power_uw"]) == pytest.approx(70.0, rel=1e-6)
    assert float(out["delay_ps"]) == pytest.approx(16.0, abs=0.05)


def test_cli_last_periods_of_a_clock(tmp_path, capsys):
    period = 1 / 4.5e9
    t, ckc = clock(np.arange(20) * period + 0.05e-9, 20 * period, 0.52 * period)
    path = combiner_file(tmp_path, ckc, np.zeros_like(t), ckc, ckc, t)
    assert devmeasure.main(["duty", str(path), "--vdd", "0.7", "--signal", "ckc", "--periods", "7"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(out["periods"]) == 7
    assert devmeasure.main(["duty", str(path), "--vdd", "0.7", "--signal", "ckc", "--periods", "40"]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert devmeasure.main(["duty", str(tmp_path / "combiner_tb.txt"), "--corner", "tt", "--signal", "ckc"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "combiner_tb.txt", t, [t] * 6)
    with pytest.raises(MeasureError, match="columns"):
        devmeasure.load(path)


def test_unknown_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "vwin_dc.txt", t, [t, t])
    data = devmeasure.load(path)
    with pytest.raises(MeasureError, match="no vector"):
        devmeasure.signal(data, "clkout")


def test_truncated_table_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "vwin_dc.txt", t, [t, t])
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    with pytest.raises(MeasureError):
        devmeasure.load(path)


def test_nan_in_any_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    later = t.copy()
    later[30] = np.nan
    path = write_wrdata(tmp_path / "vwin_dc.txt", t, [t, later])
    with pytest.raises(MeasureError, match="NaN"):
        devmeasure.load(path)


def test_run_that_stopped_early_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "vwin_dc.txt", t, [t, t])
    devmeasure.load(path, until=1e-9)
    with pytest.raises(MeasureError, match="ends at"):
        devmeasure.load(path, until=2e-9)


def test_unknown_file_name_fails(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    path = write_wrdata(tmp_path / "other.txt", t, [t, t])
    with pytest.raises(MeasureError, match="no deck"):
        devmeasure.load(path)


def test_window_outside_the_run_fails():
    t = np.linspace(0, 8e-9, 100)
    assert devmeasure.window(t, span=4e-9) == pytest.approx((4e-9, 8e-9))
    with pytest.raises(MeasureError):
        devmeasure.window(t, span=9e-9)
    with pytest.raises(MeasureError):
        devmeasure.window(t, start=2e-9, span=1e-9)


def test_number_takes_spice_scale_letters():
    assert devmeasure.number("2.5n") == pytest.approx(2.5e-9)
    assert devmeasure.number("4.5e9") == pytest.approx(4.5e9)
    with pytest.raises(Exception):
        devmeasure.number("2.5x")


# divider count

def divider_run(ratio, first=2, extra_fb=(), stop=60e-9, period=1e-9):
    """CK every period from 0.5 ns, RSTB high from 3.2 to 30.2 ns and from 40.2 ns on, FB
    rising 40 ps after the CK edge that the count gives."""
    ck_edges = 0.5e-9 + np.arange(int(stop / period)) * period
    t, ck = clock(ck_edges, stop, period / 2)
    _, rstb = clock([3.2e-9, 40.2e-9], stop, 27e-9)
    fb_edges = []
    for release, hold in ((3.2e-9, 30.2e-9), (40.2e-9, stop)):
        after = ck_edges[ck_edges > release]
        k = first - 1
        while k < after.size and after[k] < hold:
            fb_edges.append(after[k] + 40e-12)
            k += ratio
    _, fb = clock(sorted(fb_edges + list(extra_fb)), stop, 2 * period * 0.9)
    return t, ck, rstb, fb


@pytest.mark.parametrize("ratio", [3, 4, 5])
def test_division_of_a_right_divider(ratio):
    t, ck, rstb, fb = divider_run(ratio)
    found = devmeasure.division(t, ck, rstb, fb, VDD, 0.0, t[-1])
    assert (found["ratio_min"], found["ratio_max"]) == (ratio, ratio)
    assert (found["first_edges_min"], found["first_edges_max"]) == (2, 2)
    assert found["releases"] == 2
    assert found["fb_during_reset"] == 0
    assert found["fb_delay_max_ps"] == pytest.approx(40, abs=0.5)


def test_division_catches_a_late_first_edge_and_an_edge_in_reset():
    t, ck, rstb, fb = divider_run(4, first=3, extra_fb=[35.54e-9])
    found = devmeasure.division(t, ck, rstb, fb, VDD, 0.0, t[-1])
    assert found["first_edges_max"] == 3
    assert found["fb_during_reset"] == 1
    assert found["ratio_min"] == 4


def test_division_without_release_or_feedback_fails():
    t, ck, rstb, fb = divider_run(4)
    with pytest.raises(MeasureError):
        devmeasure.division(t, ck, np.zeros_like(t), fb, VDD, 0.0, t[-1])
    with pytest.raises(MeasureError):
        devmeasure.division(t, ck, rstb, np.zeros_like(t), VDD, 0.0, t[-1])


def test_divide_from_a_file(tmp_path):
    t, ck, rstb, fb = divider_run(5)
    path = write_wrdata(tmp_path / "divider_tb.txt", t, [ck, rstb, fb, np.zeros_like(t)])
    assert devmeasure.main(["divide", str(path), "--corner", "ss_cold"]) == 0
    (tmp_path / "short" ).mkdir()
    short = write_wrdata(tmp_path / "short" / "divider_tb.txt", t, [ck, rstb, fb])
    assert devmeasure.main(["divide", str(short), "--corner", "ss_cold"]) == 1
