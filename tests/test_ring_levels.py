import pytest

import ring


def test_windows_follow_each_other_and_settle():
    plan = ring.BAND_PLAN
    windows, points = ring.level_windows(plan, 9, "tt")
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
        windows, _ = ring.level_windows(ring.BAND_PLAN, code, "ss")
        hold = windows[0][2] - windows[0][1]
        # one whole period plus a ninth must fit even if the ring runs MARGIN times slow
        slowest = ring.expected_frequency(code, "ss") / ring.MARGIN
        assert hold * slowest >= 1 + 1 / 9


def test_slow_codes_and_corners_hold_longer():
    def hold(code, corner):
        windows, _ = ring.level_windows(ring.BAND_PLAN, code, corner)
        return windows[0][2] - windows[0][1]

    assert hold(31, "tt") > hold(0, "tt")
    assert hold(9, "ss") > hold(9, "tt") > hold(9, "ff")
    # a corner the table does not know gets the slowest expectation
    assert hold(9, "unknown") == pytest.approx(hold(9, "ss"))


def test_retry_stretches_the_levels():
    short, _ = ring.level_windows(ring.BAND_PLAN, 9, "tt")
    long, _ = ring.level_windows(ring.BAND_PLAN, 9, "tt", ring.RETRY_STRETCH)
    assert long[0][2] - long[0][1] == pytest.approx(ring.RETRY_STRETCH * (short[0][2] - short[0][1]))
