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
    assert [v for _, v in points] == [0.20, 0.20, 0.50, 0.50]


def test_kvco_levels_straddle_the_window_edges():
    levels = ring.KVCO_PLAN["levels"]
    for a, b in ring.KVCO_POINTS.values():
        assert levels[a] < levels[b]
    assert [(levels[a] + levels[b]) / 2 for a, b in ring.KVCO_POINTS.values()] == pytest.approx([0.28, 0.42])


def test_level_holds_enough_periods_of_a_slower_ring():
    for code in (0, 31):
        windows, _, _ = ring.level_windows(ring.BAND_PLAN, code, "ss")
        hold = windows[0][2] - windows[0][1]
        # one whole period plus a ninth must fit even if the ring runs TABLE_MARGIN times slow
        slowest = ring.expected_frequency(code, "ss", ring.bands.VLOW) / ring.TABLE_MARGIN
        assert hold * slowest >= 1 + 1 / 9


def test_level_holds_follow_the_plans_own_expectation():
    plan = dict(ring.NEAR_PLAN, levels=(0.35, 0.35), codes=[12, 6], expected=[400e6, 500e6])
    windows, _, _ = ring.level_windows(plan, None, "tt")
    holds = [stop - settled for _, settled, stop in windows]
    assert holds == pytest.approx([ring.WHOLE * ring.MEASURED_MARGIN / f for f in (400e6, 500e6)])
    # a slower expectation holds longer, by the same factor
    slower = dict(plan, expected=[200e6, 500e6])
    windows, _, _ = ring.level_windows(slower, None, "tt")
    assert windows[0][2] - windows[0][1] == pytest.approx(2 * holds[0])
    for garbled in ([400e6], [400e6, float("nan")], [400e6, 0.0]):
        with pytest.raises(ring.bands.BandError):
            ring.level_windows(dict(plan, expected=garbled), None, "tt")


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
    # tt and ss take 3 ps for every band
    assert ring.step_limit(dict(name="tt", temp=25.0), [31]) == "3p"
    assert ring.step_limit(dict(name="tt", temp=25.0), [31, 0]) == "3p"
    assert ring.step_limit(dict(name="ss", temp=125.0)) == "3p"
    # ff and the cold extreme take 2 ps unless a band is expected above FAST_HZ
    assert ring.step_limit(dict(name="ff", temp=-40.0), [31, 6]) == "2p"
    assert ring.step_limit(dict(name="ff", temp=-40.0), [31, 5]) == "1.5p"
    assert ring.step_limit(dict(name="ff", temp=-40.0)) == "1.5p"
    assert ring.step_limit(dict(name="ss", temp=-40.0), [31]) == "2p"
    assert ring.step_limit(dict(name="tt", temp=-40.0), [0]) == "1.5p"
    assert ring.step_limit(dict(name="ff", temp=125.0), [31]) == "2p"


def test_table_runs_cover_every_band_at_every_level_once():
    from pathlib import Path
    jobs = ring.table_jobs(dict(name="tt"), Path("unused"))
    seen = []
    for label, (run_label, plan, _, _) in jobs:
        assert label == run_label
        keys = list(zip(plan["codes"], plan["levels"], plan["sags"]))
        assert len(set(keys)) == len(keys)
        seen += keys
    assert sorted(seen) == sorted((c, v, 0.0) for c in range(32) for v in (0.20, 0.50))
    # slowest bands first, so the pool ends evenly
    assert jobs[0][1][1]["codes"][0] == 31


def test_stepped_plan_waits_by_what_changed():
    plan = ring.stepped_plan(ring.BAND_PLAN, [9, 8], [(0.20, 0.0), (0.35, 0.0)])
    # the band stays as VCTRL steps: 9, 8 at 0.20 V, then 8, 9 at 0.35 V
    assert plan["codes"] == [9, 8, 8, 9]
    assert plan["levels"] == (0.20, 0.20, 0.35, 0.35)
    windows, _, _ = ring.level_windows(plan, None, "tt")
    waits = [settled - start for start, settled, _ in windows]
    assert waits == pytest.approx([plan["start"], plan["switch"], plan["settle"], plan["switch"]])
    assert ring.BAND_PLAN["switch"] < ring.BAND_PLAN["settle"]


def test_sag_level_waits_and_moves_the_supply():
    job = ring.kvco_job([19, 11, 6], ring.CTR_MID, dict(name="tt", vdd=0.7), None)
    plan = job[1]
    assert job[0] == "ctr128"
    # VSS, 0.24, 0.32 V, VMID with VDD and less SAG, 0.38, 0.46 V and VDD, the band kept at each step
    assert plan["levels"] == ((0.0,) * 3 + (0.24,) * 3 + (0.32,) * 3 + (0.35,) * 6 + (0.38,) * 3
                              + (0.46,) * 3 + (0.7,) * 3)
    assert plan["codes"][9:15] == [6, 11, 19, 19, 11, 6]
    assert plan["sags"] == [0.0] * 12 + [ring.SAG] * 3 + [0.0] * 9
    windows, _, _ = ring.level_windows(plan, None, "tt")
    assert windows[12][1] - windows[12][0] == pytest.approx(ring.SAG_SETTLE)
    # the supply and VCTRL move together into 0.38 V, which waits the longer
    assert windows[15][1] - windows[15][0] == pytest.approx(max(ring.SAG_SETTLE, plan["settle"]))
    text = ring.supply_source(plan, windows)
    assert text.startswith("pwl(") and text.count("{vdd-0.0200}") == 2
    times = [float(x) for x in text[4:-1].split()[0::2]]
    assert times == pytest.approx([0.0, windows[12][0], windows[12][0] + ring.RAMP, windows[15][0],
                                   windows[15][0] + ring.RAMP, windows[-1][2]], rel=1e-4)
    # the CTR ends hold the supply and have no VMID
    ends = ring.kvco_job([19, 11, 6], 0, dict(name="tt", vdd=0.7), None)[1]
    assert not any(ends["sags"])
    assert sorted(set(ends["levels"])) == [0.0, 0.24, 0.32, 0.38, 0.46, 0.7]
    assert ring.ends_levels(0.7, 0) == (0.0, 0.24, 0.32, 0.38, 0.46, 0.7)
    assert ring.ends_levels(0.665, 128) == (0.0, 0.24, 0.32, 0.35, 0.38, 0.46, 0.665)
    assert ring.supply_source(ends, ring.level_windows(ends, None, "tt")[0]) == "{vdd}"


def test_rail_levels_start_the_run_and_end_it():
    plan = ring.kvco_job([12], 0, dict(name="ss", vdd=0.665), None)[1]
    assert plan["levels"] == (0.0, 0.24, 0.32, 0.38, 0.46, 0.665)
    windows, _, _ = ring.level_windows(plan, None, "ss")
    waits = [settled - start for start, settled, _ in windows]
    assert waits == pytest.approx([plan["start"]] + [plan["settle"]] * 5)


def test_kvco_run_expects_each_level_from_the_callback():
    seen = []

    def expect(code, vctrl, ctr):
        seen.append((code, vctrl, ctr))
        return 100e6 * (1 + code)

    plan = ring.kvco_job([6, 2], 255, dict(name="tt", vdd=0.7), None, expect)[1]
    assert plan["expected"] == [100e6 * (1 + c) for c in plan["codes"]]
    assert seen == [(c, v, 255) for c, v in zip(plan["codes"], plan["levels"])]


def test_neighbours_run_at_vmid_in_the_mid_scale_run_only():
    plan = ring.kvco_job([12, 6], ring.CTR_MID, dict(name="tt", vdd=0.7), None, more=[13])[1]
    keys = list(zip(plan["codes"], plan["levels"], plan["sags"]))
    # 13 once, after 12 and 6 at VMID with VDD and before the sag
    k = keys.index((13, 0.35, 0.0))
    assert keys[k - 2:k + 2] == [(6, 0.35, 0.0), (12, 0.35, 0.0), (13, 0.35, 0.0), (12, 0.35, ring.SAG)]
    assert keys.count((13, 0.35, 0.0)) == 1
    assert len(plan["sags"]) == len(plan["codes"]) == len(plan["levels"]) == 17
    with pytest.raises(ring.bands.BandError):
        ring.kvco_job([12, 6], 0, dict(name="tt", vdd=0.7), None, more=[13])


def test_table_frequency_known_answers():
    import numpy as np
    f020, f050 = np.array([400e6, 200e6]), np.array([576e6, 300e6])
    # ln f linear in VCTRL: VMID is the geometric mean of the limits
    assert ring.table_frequency(f020, f050, 0, 0.35) == pytest.approx(480e6)
    assert ring.table_frequency(f020, f050, 1, 0.20) == pytest.approx(200e6)
    # above the upper limit the ring is taken to gain nothing
    assert ring.table_frequency(f020, f050, 1, 0.7) == pytest.approx(300e6)
    # below the lower limit the gain is LOW_RAIL_GAIN times the table's: band 1 gains ln 1.5 in 0.3 V
    gain = np.log(1.5) / 0.3 * ring.LOW_RAIL_GAIN
    assert ring.table_frequency(f020, f050, 1, 0.0) == pytest.approx(200e6 * np.exp(-0.2 * gain))
    with pytest.raises(ring.bands.BandError):
        ring.table_frequency(f050, f020, 0, 0.35)
    with pytest.raises(ring.bands.BandError):
        ring.table_frequency(np.array([float("nan"), 1.0]), f050, 0, 0.35)


def test_table_groups_are_even_and_keep_the_fast_bands_apart():
    assert [len(g) for g in ring.split(list(range(32)), 11)] == [10, 11, 11]
    assert [len(g) for g in ring.split(list(range(26)), 11)] == [8, 9, 9]
    assert ring.split(list(range(6)), 11) == [list(range(6))]
    from pathlib import Path
    jobs = ring.table_jobs(dict(name="ff", temp=-40.0), Path("unused"))
    fast = [job for _, job in jobs if ring.step_limit(dict(name="ff", temp=-40.0), job[1]["codes"]) == "1.5p"]
    assert len(fast) == 1 and sorted(set(fast[0][1]["codes"])) == list(range(6))


def test_by_level_keys_and_garbled_runs():
    plan = ring.stepped_plan(ring.KVCO_PLAN, [12, 6], [(0.35, 0.0), (0.35, 0.02)])
    values = ring.by_level(plan, [1.0, 2.0, 3.0, 4.0])
    assert values == {(12, 0.35, 0.0): 1.0, (6, 0.35, 0.0): 2.0, (6, 0.35, 0.02): 3.0,
                      (12, 0.35, 0.02): 4.0}
    with pytest.raises(ring.bands.BandError):
        ring.by_level(plan, [1.0, 2.0, 3.0])
    twice = ring.stepped_plan(ring.KVCO_PLAN, [12, 12], [(0.35, 0.0)])
    with pytest.raises(ring.bands.BandError):
        ring.by_level(twice, [1.0, 2.0])


def _limits(spread=2.15):
    """A table like the ring's: band 0 fastest, each band 0.8 of its speed at 0.20 V and 1.2
    at 0.50 V, so the estimated VMID is 0.98 of the band's nominal frequency."""
    import numpy as np
    nominal = 700e6 / (1 + spread * np.arange(32) / 31)
    return nominal * 0.8, nominal * 1.2, nominal


def test_near_codes_hold_each_guess_its_neighbours_and_the_lock_band():
    import numpy as np
    low, high, nominal = _limits()
    codes = ring.near_codes(low, high)
    estimate = np.sqrt(low * high)
    for target in (300e6, 400e6, 500e6):
        guess = int(np.argmin(np.abs(estimate - target)))
        assert {guess - 1, guess, guess + 1} <= set(codes)
    assert codes == sorted(set(codes), reverse=True)
    assert len(codes) <= 10
    # a band that covers 500 MHz best but lies away from the guesses is run too
    low2, high2 = low.copy(), high.copy()
    low2[20], high2[20] = 400e6, 600e6
    assert 20 in ring.near_codes(low2, high2)


def test_near_codes_stay_inside_the_table():
    import numpy as np
    low = np.linspace(300e6, 100e6, 32)
    high = low * 1.5
    # 500 MHz lies above band 0's estimate: no code below 0
    assert min(ring.near_codes(low, high)) >= 0
    assert max(ring.near_codes(low * 0.2, high * 0.2)) <= 31


def test_missing_neighbours_of_picks():
    assert ring.missing_neighbours([12, 6], {5: 1, 6: 1, 7: 1, 11: 1, 12: 1}) == [13]
    assert ring.missing_neighbours([0, 31], {0: 1, 31: 1}) == [30, 1]
    assert ring.missing_neighbours([12], {11: 1, 12: 1, 13: 1}) == []


def test_merged_mid_takes_measured_values_over_the_estimate():
    merged = ring.merged_mid([3.0, 2.0, 1.0], {1: 2.5})
    assert list(merged) == [3.0, 2.5, 1.0]


def test_bracket_takes_the_bands_either_side_of_the_target():
    freqs = [520.0, 500.0, 480.0, 460.0]
    assert ring.bracket(freqs, 490.0) == [1, 2]
    assert ring.bracket(freqs, 500.0) == [1, 2]
    assert ring.bracket(freqs, 470.0) == [2, 3]
    # beyond either end only the end band
    assert ring.bracket(freqs, 530.0) == [0]
    assert ring.bracket(freqs, 450.0) == [3]
    with pytest.raises(ring.bands.BandError):
        ring.bracket([520.0, float("nan")], 500.0)


def test_bracketed_needs_adjacent_bands_either_side():
    assert ring.bracketed({4: 505.0, 5: 495.0}, 500.0, 32)
    assert ring.bracketed({5: 495.0, 4: 505.0}, 500.0, 32)
    # both on one side, or not adjacent
    assert not ring.bracketed({4: 505.0, 3: 515.0}, 500.0, 32)
    assert not ring.bracketed({3: 515.0, 5: 495.0}, 500.0, 32)
    # beyond the fastest or the slowest band
    assert ring.bracketed({0: 480.0}, 500.0, 32)
    assert ring.bracketed({31: 520.0}, 500.0, 32)
    assert not ring.bracketed({0: 520.0}, 500.0, 32)


def test_same_point_of_corner_and_extreme():
    assert ring.same_point(dict(temp=125.0, vdd=0.665), dict(temp=125.0, vdd=0.665))
    assert not ring.same_point(dict(temp=125.0, vdd=0.665), dict(temp=125.0, vdd=0.735))
    assert not ring.same_point(dict(temp=25.0, vdd=0.7), dict(temp=-40.0, vdd=0.7))
    assert not ring.same_point(dict(temp=None, vdd=None), dict(temp=125.0, vdd=0.665))


def test_retry_after_a_level_without_a_period_keeps_the_step(monkeypatch):
    calls = []

    def fake(job, stretch=1.0, rshunt=ring.RSHUNT[0], guess=0, step=None):
        calls.append((stretch, rshunt, guess, step))
        if len(calls) == 1:
            raise ring.bands.BandError("no whole period between 1e-9 and 2e-9 s")
        return job[0], [1.0], [1.0]

    monkeypatch.setattr(ring, "run_levels", fake)
    assert ring.run_safe(("near", None, None, None)) == ("near", [1.0], [1.0])
    assert calls == [(1.0, ring.RSHUNT[0], 0, None), (ring.RETRY_STRETCH, ring.RSHUNT[0], 0, None)]

    # a stop takes the fallback step and the smaller shunt, and then the second guess
    calls.clear()

    def stops(job, stretch=1.0, rshunt=ring.RSHUNT[0], guess=0, step=None):
        calls.append((stretch, rshunt, guess, step))
        raise ring.spice.SimError("Timestep too small")

    monkeypatch.setattr(ring, "run_levels", stops)
    assert isinstance(ring.run_safe(("near", None, None, None)), str)
    assert calls == [(1.0, ring.RSHUNT[0], 0, None),
                     (ring.RETRY_STRETCH, ring.RSHUNT[1], 0, ring.FALLBACK_STEP),
                     (ring.RETRY_STRETCH, ring.RSHUNT[1], 1, ring.FALLBACK_STEP)]


def test_step_limit_of_a_crossing_takes_its_process_corner():
    assert ring.step_limit(dict(name="ff_hot", process="ff", temp=125.0), [31, 6]) == "2p"
    assert ring.step_limit(dict(name="ff_hot", process="ff", temp=125.0), [5]) == "1.5p"
    # ss and cold: the cold rule, with the ss table's fast codes (none)
    assert ring.step_limit(dict(name="ss_cold", process="ss", temp=-40.0), [0]) == "2p"
