import pytest

import ring


def test_windows_follow_each_other_and_settle():
    plan = ring.BAND_PLAN
    windows, points, _ = ring.level_windows(plan, 9, "tt")
    assert windows[0][0] == 0
    assert windows[0][1] == pytest.approx(plan["start"])
    for (_, _, stop), (start, settled, _) in zip(windows, windows[1:]):
        assert start == pytest.approx(stop)
        assert settled - start == pytest.approx(plan["settle"])
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert [v for _, v in points] == [0.20, 0.20, 0.35, 0.35, 0.50, 0.50]


def test_kvco_levels_straddle_the_window_edges():
    levels = ring.KVCO_PLAN["levels"]
    for a, b in ring.KVCO_POINTS.values():
        assert levels[a] < levels[b]
    assert [(levels[a] + levels[b]) / 2 for a, b in ring.KVCO_POINTS.values()] == pytest.approx([0.28, 0.42])


def test_level_holds_enough_periods_of_a_slower_ring():
    for code in (0, 31):
        windows, _, _ = ring.level_windows(ring.BAND_PLAN, code, "ss")
        hold = windows[0][2] - windows[0][1]
        # one whole period plus a ninth must fit even if the ring runs MARGIN times slow
        slowest = ring.expected_frequency(code, "ss") / ring.MARGIN
        assert hold * slowest >= 1 + 1 / 9


def test_slow_codes_and_corners_hold_longer():
    def hold(code, corner):
        windows, _, _ = ring.level_windows(ring.BAND_PLAN, code, corner)
        return windows[0][2] - windows[0][1]

    assert hold(31, "tt") > hold(0, "tt")
    assert hold(9, "ss") > hold(9, "tt") > hold(9, "ff")
    # a corner the table does not know gets the slowest expectation
    assert hold(9, "unknown") == pytest.approx(hold(9, "ss"))


def test_retry_stretches_the_levels():
    short, _, _ = ring.level_windows(ring.BAND_PLAN, 9, "tt")
    long, _, _ = ring.level_windows(ring.BAND_PLAN, 9, "tt", ring.RETRY_STRETCH)
    assert long[0][2] - long[0][1] == pytest.approx(ring.RETRY_STRETCH * (short[0][2] - short[0][1]))


def test_band_code_steps_with_vctrl():
    plan = dict(ring.DRIFT_SETTLE, levels=(0.35, 0.35, 0.35), codes=[12, 5, 6], ctr=0)
    windows, points, code_points = ring.level_windows(plan, None, "tt")
    assert [t for t, _ in code_points] == [t for t, _ in points]
    assert [c for _, c in code_points] == [12, 12, 5, 5, 6, 6]
    # a faster band holds a shorter level
    assert windows[1][2] - windows[1][1] < windows[0][2] - windows[0][1]
    values = ring.band_sources(code_points, 0.7)
    # 12 = 01100, 5 = 00101, 6 = 00110
    assert values["B4"] == "{0*vdd}"
    assert values["B2"] == "{1*vdd}"
    b0 = [float(x) for x in values["B0"][4:-1].split()]
    assert b0[1::2] == [0.0, 0.0, 0.7, 0.7, 0.0, 0.0]
    b3 = [float(x) for x in values["B3"][4:-1].split()]
    assert b3[1::2] == [0.7, 0.7, 0.0, 0.0, 0.0, 0.0]


def test_plan_needs_one_code_a_level():
    plan = dict(ring.DRIFT_SETTLE, levels=(0.35, 0.35), codes=[3])
    with pytest.raises(ring.bands.BandError):
        ring.level_windows(plan, None, "tt")


def test_extreme_moves_temperature_and_supply_only():
    corner = dict(name="tt", vdd=0.7, temp=25, header="* tt\n.include m.pm\n.temp 25\n.param vdd=0.7\n"
                  ".param rspread=1.0\n")
    cold = ring.at_extreme(corner, "cold")
    assert ".temp -40.0" in cold["header"] and ".param vdd=0.735" in cold["header"]
    assert ".param rspread=1.0" in cold["header"]
    assert (cold["vdd"], cold["temp"]) == (0.735, -40.0)
    hot = ring.at_extreme(corner, "hot")
    assert ".temp 125.0" in hot["header"] and ".param vdd=0.665" in hot["header"]


def test_extreme_of_a_garbled_header_fails():
    corner = dict(name="tt", vdd=0.7, temp=25, header="* tt\n.param rspread=1.0\n")
    with pytest.raises(ring.spice.SimError):
        ring.at_extreme(corner, "cold")


def test_step_limit_by_corner_and_band():
    # slow bands at tt take 3 ps, a run with one fast band keeps 2 ps
    assert ring.step_limit(dict(name="tt", temp=25.0), [31]) == "3p"
    assert ring.step_limit(dict(name="tt", temp=25.0), [31, 0]) == "2p"
    assert ring.step_limit(dict(name="tt", temp=25.0)) == "2p"
    # ff and the cold extreme keep their 1.5 ps for every band
    assert ring.step_limit(dict(name="ff", temp=-40.0), [31]) == "1.5p"
    assert ring.step_limit(dict(name="ss", temp=-40.0), [31]) == "1.5p"
    assert ring.step_limit(dict(name="ff", temp=125.0), [31]) == "1.5p"
