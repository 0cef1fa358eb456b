from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def known_inputs():
    return dict(route=flow.metrics(case("flow_route.json"), "route"),
                place=flow.metrics(case("flow_place.json"), "place"),
                finish=flow.metrics(case("flow_finish.json"), "finish"),
                summaries={corner: flow.corner_summary(case(f"flow_timing_{corner}.txt"), corner)
                           for corner in flow.CORNERS})


def test_known_answer():
    result = flow.figures(**known_inputs())
    # 3 DRC markers, 2 antenna nets, 1 placement fault, 1 slew violation at slow
    assert result["violations"] == 7
    assert result["drc_violations"] == 3
    assert result["antenna_violations"] == 2
    assert result["electrical_violations"] == 1
    assert result["slack_slow_ps"] == pytest.approx(54.30)
    assert result["area_um2"] == pytest.approx(226.704)
    assert result["cells"] == 2031


def test_negative_slack_keeps_its_sign():
    result = flow.figures(**known_inputs())
    assert result["slack_fast_ps"] == pytest.approx(-12.40)
    assert result["hold_fast_ps"] == pytest.approx(-12.40)
    assert result["setup_fast_ps"] == pytest.approx(341.66)


@pytest.mark.parametrize("setup, hold, worst", [("12.5", "80.0", 12.5), ("80.0", "12.5", 12.5),
                                                 ("-3.0", "7.0", -3.0), ("7.0", "-3.0", -3.0)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    text = case("flow_timing_slow.txt").replace("366.57", setup).replace("54.30", hold)
    assert flow.worst_slack(flow.corner_summary(text, "slow")) == pytest.approx(worst)


def test_lines_in_any_order():
    lines = case("flow_timing_fast.txt").splitlines()
    summary = flow.corner_summary("\n".join(reversed(lines)), "fast")
    assert flow.worst_slack(summary) == pytest.approx(-12.40)


@pytest.mark.parametrize("slow_hold, fast_hold", [("10.00", "90.00"), ("90.00", "10.00")])
def test_each_corner_under_its_own_name(slow_hold, fast_hold):
    inputs = known_inputs()
    for corner, hold in (("slow", slow_hold), ("fast", fast_hold)):
        text = case(f"flow_timing_{corner}.txt")
        text = text.replace("54.30" if corner == "slow" else "-12.40", hold)
        inputs["summaries"][corner] = flow.corner_summary(text, corner)
    result = flow.figures(**inputs)
    assert result["slack_slow_ps"] == pytest.approx(float(slow_hold))
    assert result["slack_fast_ps"] == pytest.approx(float(fast_hold))


def test_summary_of_the_other_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_summary(case("flow_timing_slow.txt"), "fast")


@pytest.mark.parametrize("line", ["setup_slack_ps 366.57\n", "hold_slack_ps 54.30\n",
                                  "max_slew_violations 1\n", "libraries 5\n", "corner slow\n"])
def test_missing_summary_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.corner_summary(case("flow_timing_slow.txt").replace(line, ""), "slow")


@pytest.mark.parametrize("old, new", [("366.57", "366.5.7"), ("366.57", "nan"), ("54.30", "inf"),
                                      ("54.30", "54.30 ps"), ("54.30", ""), ("slew_violations 1", "slew_violations 1.5"),
                                      ("slew_violations 1", "slew_violations -1"), ("libraries 5", "libraries 0"),
                                      ("54.30", "1000000000000000019884624838656.00")])
def test_garbled_summary_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.corner_summary(case("flow_timing_slow.txt").replace(old, new), "slow")


def test_repeated_summary_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_summary(case("flow_timing_slow.txt") + "hold_slack_ps 90.00\n", "slow")


def test_empty_summary_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_summary("", "slow")


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_metric_fails(key):
    inputs = known_inputs()
    del inputs["route"][key]
    with pytest.raises(flow.FlowError):
        flow.figures(**inputs)


@pytest.mark.parametrize("key", ["finish__design__instance__area", "finish__design__instance__count"])
def test_missing_finish_metric_fails(key):
    inputs = known_inputs()
    del inputs["finish"][key]
    with pytest.raises(flow.FlowError):
        flow.figures(**inputs)


@pytest.mark.parametrize("value", ["3", None, True, 2.5, -1])
def test_garbled_drc_count_fails(value):
    inputs = known_inputs()
    inputs["route"]["detailedroute__route__drc_errors"] = value
    with pytest.raises(flow.FlowError):
        flow.figures(**inputs)


@pytest.mark.parametrize("text", ["", "{", "[1, 2]", case("flow_route.json")[:200]])
def test_garbled_metrics_file_fails(text):
    with pytest.raises(flow.FlowError):
        flow.metrics(text, "route")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "timing_slow.txt")
