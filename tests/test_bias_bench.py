from pathlib import Path

import numpy as np
import pytest

import bias
import measure
import pll
import spice

CASES = Path(__file__).parent / "cases"
IREF = 10e-6


def icp_text(errors=None, iref=IREF, skip=None):
    """ICP lines as the control block echoes them, each current off by the given fraction."""
    errors = errors or {}
    lines = ["Circuit: bias bench", "Doing analysis at TEMP = 25.000000"]
    for code in range(1, 32):
        for side, sign in (("up", 1), ("dn", -1)):
            if (code, side) == skip:
                continue
            current = sign * code * iref / 4 * (1 + errors.get((code, side), 0.0))
            lines.append(f"ICP {code} {sign} {current:.6E} {iref * 0.99:.6E}")
    return "\n".join(lines) + "\nECPLL_RUN_FINISHED\n"


def test_icp_errors_known_answer():
    errors, pin = bias.icp_errors(icp_text({(5, "up"): 0.03, (9, "dn"): -0.04}), IREF)
    assert errors[(5, "up")] == pytest.approx(0.03, abs=1e-6)
    assert errors[(9, "dn")] == pytest.approx(-0.04, abs=1e-6)
    assert errors[(12, "up")] == pytest.approx(0, abs=1e-6)
    assert pin == pytest.approx(0.99 * IREF)
    assert bias.worst(errors) == ((9, "dn"), pytest.approx(-0.04, abs=1e-6))


def test_icp_worst_in_both_orders():
    errors, _ = bias.icp_errors(icp_text({(5, "up"): 0.04, (9, "dn"): -0.03}), IREF)
    assert bias.worst(errors)[0] == (5, "up")
    assert bias.worst({"a": 0.1, "b": -0.3})[0] == "b"
    assert bias.worst({"a": 0.3, "b": -0.1})[0] == "a"


def test_icp_leg_at_half_weight_is_caught():
    # the ICP3 leg at the ICP2 weight: code 8 gives 4 units
    errors, _ = bias.icp_errors(icp_text({(8, "up"): -0.5, (8, "dn"): -0.5}), IREF)
    assert abs(bias.worst(errors)[1]) == pytest.approx(0.5, abs=1e-6)
    # the reference taken twice as large halves every current's ratio
    errors, _ = bias.icp_errors(icp_text(), 2 * IREF)
    assert bias.worst(errors)[1] == pytest.approx(-0.5, abs=1e-6)


def test_icp_current_of_the_wrong_sign_fails():
    text = icp_text().replace("ICP 7 1 ", "ICP 7 1 -", 1)
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        bias.icp_errors(text, IREF)


@pytest.mark.parametrize("change", ["missing", "garbled", "short", "twice", "empty"])
def test_icp_output_missing_or_garbled_fails(change):
    text = icp_text()
    if change == "missing":
        text = icp_text(skip=(17, "dn"))
    elif change == "garbled":
        text = text.replace("ICP 3 -1 ", "ICP 3 -1 nan", 1)
    elif change == "short":
        text = "\n".join(line.rsplit(" ", 1)[0] if line.startswith("ICP 4 ") else line
                         for line in text.splitlines())
    elif change == "twice":
        text += "ICP 4 1 1.0E-05 1.0E-05\n"
    else:
        text = "Error: no such vector evctrl#branch\nECPLL_RUN_FINISHED\n"
    with pytest.raises(measure.MeasureError):
        bias.icp_errors(text, IREF)


def test_icp_case_from_a_run_reads_every_code():
    errors, pin = bias.icp_errors((CASES / "bias_icp_tt.log").read_text(), IREF)
    assert len(errors) == 62
    assert 9e-6 < pin < 11e-6


def test_end_currents():
    assert bias.end_currents("x\nBIAS_END 4.3E-03 -4.4E-03\n") == (4.3e-3, 4.4e-3)
    for text in ("no line\n", "BIAS_END 4.3E-03 -4.4E-03\nBIAS_END 4.3E-03 -4.4E-03\n",
                 "BIAS_END -4.3E-03 4.4E-03\n", "BIAS_END 4.3E-03\n", "BIAS_END 4.3E-03 -x\n"):
        with pytest.raises(measure.MeasureError):
            bias.end_currents(text)


def release_case(slope=5e-3 / 1e-9, fb_edge=21e-9, fb_early=False):
    """RSTB rises 30 ps after the REF edge at 11 ns (REF every 10 ns from 1 ns), and VCTRL ramps
    from the release."""
    t = np.arange(0, 25e-9, 1e-12)
    vdd = 0.7
    ref = np.where(((t - 1e-9) % 10e-9 < 5e-9) & (t >= 1e-9), vdd, 0.0)
    rstb = np.where(t >= 11.03e-9, vdd, 0.0)
    fb = np.where((t >= fb_edge) | (fb_early & (t >= 5e-9) & (t < 6e-9)), vdd, 0.0)
    vctrl = 0.34 + slope * np.clip(t - 11.03e-9, 0, None)
    return dict(time=t, ref=ref, fb=fb, rstb=rstb, vctrl=vctrl)


def test_release_step_known_answer():
    # 5 mV/ns over the 9.97 ns from the release to the first FB edge
    assert bias.release_step(release_case(), 0.7) == pytest.approx(49.85e-3, rel=2e-3)
    assert bias.release_step(release_case(slope=-2.5e-3 / 1e-9), 0.7) == pytest.approx(24.93e-3, rel=2e-3)


def test_release_fb_off_its_edge_fails():
    with pytest.raises(measure.MeasureError, match="first REF edge"):
        bias.release_step(release_case(fb_edge=23e-9 - 1e-12), 0.7)
    with pytest.raises(measure.MeasureError, match="rose before"):
        bias.release_step(release_case(fb_early=True), 0.7)


def carry(bump, end=0.998, change=1e-6, run=40e-6, peak_at=4.4e-6):
    """A current of 1.0 changing to end at change, through a 6.6 us first-order settling,
    with a bump of the given height peaking peak_at after the change."""
    t = np.arange(0, change + run, 10e-9)
    after = np.clip(t - change, 0, None)
    current = 1.0 + (end - 1.0) * (1 - np.exp(-after / 6.6e-6))
    current += bump * np.exp(-((after - peak_at) / 1.5e-6) ** 2) * (t >= change)
    return t, current


@pytest.mark.parametrize("bump", [0.062, -0.031])
def test_excursion_known_overshoot(bump):
    t, current = carry(bump)
    found = bias.excursion(t, current, 1e-6, 0.998)
    # beyond the upper end (1.0) or below the lower (0.998), over their mean
    settled = 1.0 + (0.998 - 1.0) * (1 - np.exp(-4.4e-6 / 6.6e-6))
    expected = (settled + bump - 1.0) / 0.999 if bump > 0 else (0.998 - settled - bump) / 0.999
    assert found == pytest.approx(expected, rel=1e-3)


def test_excursion_of_a_clean_change_is_zero():
    t, current = carry(0.0)
    assert bias.excursion(t, current, 1e-6, 0.998) == 0.0
    # both ways
    assert bias.excursion(t, 2 - current, 1e-6, 1.002) == 0.0


def test_excursion_checks_its_inputs():
    t, current = carry(0.01)
    with pytest.raises(measure.MeasureError):
        bias.excursion(t, current, 50e-6, 0.998)
    with pytest.raises(measure.MeasureError):
        bias.excursion(t, -current, 1e-6, 0.998)
    with pytest.raises(measure.MeasureError):
        bias.excursion(t[:2], current[:2], 1e-6, 0.998)


def test_kick_of_a_known_ramp():
    loop = bias.kick_loop(1.0, 1.0)
    assert loop.gain_vs_nominal == pytest.approx(0.8)
    t, current = carry(0.0, end=1.0025)
    times, relative = bias.deviation(t, current, 1e-6, 60e-6)
    kick = bias.kick_s(times, relative, loop)
    expected = np.max(np.abs(pll.ramp_response(times, 0.0025, 6.6e-6, loop)))
    assert kick == pytest.approx(expected, rel=5e-3)
    assert 5e-12 < kick < 30e-12
    # twice the step gives twice the kick, and a fall the same
    t2, current2 = carry(0.0, end=1.005)
    assert bias.kick_s(*bias.deviation(t2, current2, 1e-6, 60e-6), loop) == pytest.approx(2 * kick, rel=1e-2)
    t3, current3 = carry(0.0, end=0.9975)
    times3, relative3 = bias.deviation(t3, current3, 1e-6, 60e-6)
    assert relative3[-1] == pytest.approx(-0.0025, rel=1e-2)
    assert bias.kick_s(times3, relative3, loop) == pytest.approx(kick, rel=1e-2)


def test_deviation_holds_the_last_value_past_the_run():
    t, current = carry(0.0, end=1.0025, run=5e-6)
    times, relative = bias.deviation(t, current, 1e-6, 20e-6)
    assert times[-1] == pytest.approx(20e-6)
    assert relative[-1] == pytest.approx(current[-1] - 1.0, rel=1e-9)


def test_deviation_response_matches_the_ramp_and_checks_its_grid():
    loop = bias.kick_loop(0.85, 0.9)
    times = np.arange(0, 40e-6, 5e-9)
    step = pll.deviation_response(times, np.full_like(times, 0.0025), loop)
    assert step == pytest.approx(pll.ramp_response(times, 0.0025, 0.0, loop), abs=1e-15)
    with pytest.raises(pll.ModelError):
        pll.deviation_response(np.array([0, 1e-9, 3e-9]), np.zeros(3), loop)
    with pytest.raises(pll.ModelError):
        pll.deviation_response(times, np.zeros(times.size - 1), loop)


def test_settle_error_known_answer():
    t = np.arange(0, 2e-6, 1e-9)
    current = 4e-3 * (1 - 0.08 * np.exp(-t / 3e-6))
    error = bias.settle_error(t, current, 0.8e-6, 4e-3)
    assert error == pytest.approx(-0.08 * np.exp(-0.8 / 3), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        bias.settle_error(t, current, 3e-6, 4e-3)
    with pytest.raises(measure.MeasureError):
        bias.settle_error(t, current, 0.8e-6, -4e-3)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "ctr.txt"
    path.write_text("0 1e-3 0 -1e-3\n1e-9 1e-3 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["pmos", "nmos"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["pmos", "nmos"])


def test_carry_fallback_deck_differs_only_in_its_method():
    first = bias.carry_deck(63, 64, 0.7)
    second = bias.carry_deck(63, 64, 0.7, bias.CARRY_FALLBACK)
    assert "method=trap" in first and "method=trap" not in second
    assert second == first.replace("method=trap", "method=gear")
    # the change and the run length are those of the first deck
    assert "5.000000e-07" in second and "4.050000e-05" in second


def test_with_method_needs_one_trap_line():
    deck, _ = bias.settle_deck("power", 0.7)
    assert "method=gear" in bias.with_method(deck, "gear")
    with pytest.raises(spice.SimError):
        bias.with_method(deck.replace("method=trap", "method=gear"), "gear")


# Supply steps

def test_supply_steps_stay_inside_the_range():
    assert bias.supply_steps(0.70) == pytest.approx([0.010, 0.035, -0.010, -0.035])
    assert bias.supply_steps(0.665) == pytest.approx([0.010, 0.070])
    assert bias.supply_steps(0.735) == pytest.approx([-0.010, -0.070])
    assert bias.supply_steps(0.73) == pytest.approx([0.005, -0.010, -0.065])
    for vdd in (0.66, 0.74):
        with pytest.raises(measure.MeasureError):
            bias.supply_steps(vdd)


def test_supply_deck_steps_from_the_old_level_and_holds_the_new():
    deck = bias.supply_deck(0.735, -0.07)
    source = next(line for line in deck.splitlines() if line.startswith("vdd "))
    assert source.startswith("vdd vdd 0 dc 0.665 pwl(0.000000e+00 0.735 1.000000e-07 0.735 1.001000e-07 0.665")
    assert "1.050000e-07 0.665" in source
    assert "vvctrl vctrl 0 0.35" in deck and "method=trap" in deck
    assert bias.supply_deck(0.735, -0.07, "gear") == deck.replace("method=trap", "method=gear")
    assert bias.supply_name(-0.07) == "supply_down_70mv" and bias.supply_name(0.01) == "supply_up_10mv"


def supply_case(fast, slow, at=0.1e-6, run=40e-6, tau=6.6e-6):
    """A current of 1.0 moving by fast within about 1 ns of a step at `at` and by slow more
    through a first-order filter of tau."""
    t = np.concatenate((np.arange(0, at, 10e-9), at + np.arange(0, 20e-9, 0.1e-9),
                        at + 20e-9 + np.arange(0, run, 20e-9)))
    after = np.clip(t - at, 0, None)
    current = 1.0 + fast * (1 - np.exp(-after / 0.3e-9)) + slow * (1 - np.exp(-after / tau))
    return t, current


def test_step_change_fast_and_settled():
    t, current = supply_case(-0.011, -0.012)
    fast = bias.step_change(t, current, 0.1e-6, 5e-9)
    assert fast == pytest.approx(-0.011 - 0.012 * (1 - np.exp(-5e-9 / 6.6e-6)), rel=1e-3)
    assert bias.step_change(t, current, 0.1e-6, 0.0, 0.977) == pytest.approx(-0.023)
    # a fall of 10 mV that lowers the current reads positive per 10 mV more VDD, twice the step half
    assert bias.per_10mv(-0.023, -0.010) == pytest.approx(2.3)
    assert bias.per_10mv(-0.023, -0.020) == pytest.approx(1.15)
    assert bias.per_10mv(0.0161, 0.070) == pytest.approx(0.23)
    with pytest.raises(measure.MeasureError):
        bias.per_10mv(0.01, 0.0)


def test_step_change_checks_its_inputs():
    t, current = supply_case(-0.011, -0.012)
    with pytest.raises(measure.MeasureError):
        bias.step_change(t, current, 0.1e-6, 50e-6)
    with pytest.raises(measure.MeasureError):
        bias.step_change(t, -current, 0.1e-6, 5e-9)
    with pytest.raises(measure.MeasureError):
        bias.step_change(t, current, 0.1e-6, 0.0, -0.97)
    with pytest.raises(measure.MeasureError):
        bias.step_change(t[:2], current[:2], 0.1e-6, 5e-9)


def test_slow_part_removes_the_fast_step():
    t, current = supply_case(-0.011, -0.012)
    times, relative = bias.deviation(t, current, 0.1e-6, 60e-6)
    slow = bias.slow_part(times, relative, 5e-9)
    assert slow[0] == 0.0 and slow[1] == pytest.approx(0.0, abs=1e-12)
    assert slow[-1] == pytest.approx(-0.012 * np.exp(-5e-9 / 6.6e-6), rel=1e-2)
    loop = bias.kick_loop(0.85, 0.9)
    # the slow part alone is a ramp of 6.6 us, the whole adds an abrupt step of 1.1 %
    expected = np.max(np.abs(pll.ramp_response(times, -0.012, 6.6e-6, loop)))
    assert bias.kick_s(times, slow, loop) == pytest.approx(expected, rel=2e-2)
    assert bias.kick_s(times, relative, loop) > 5 * bias.kick_s(times, slow, loop)
    with pytest.raises(measure.MeasureError):
        bias.slow_part(times, relative, 70e-6)


def test_no_perr_step_known_answers():
    points = [(0.010, 50e-12), (0.070, 350e-12)]
    assert bias.no_perr_step(points, 44.5e-12) == pytest.approx(0.0089)
    assert bias.no_perr_step(points, 98.9e-12) == pytest.approx(0.010 + 48.9 / 300 * 0.060)
    # the same steps in the other order
    assert bias.no_perr_step(points[::-1], 44.5e-12) == pytest.approx(0.0089)
    # no step reaches the threshold: the largest step run
    assert bias.no_perr_step(points, 400e-12) == pytest.approx(0.070)


@pytest.mark.parametrize("points, threshold", [
    ([], 44.5e-12), ([(0.01, 50e-12)], 0.0), ([(0.0, 50e-12)], 44.5e-12),
    ([(0.01, 50e-12), (0.01, 60e-12)], 44.5e-12), ([(0.01, float("nan"))], 44.5e-12),
    ([(0.01, -5e-12)], 44.5e-12)])
def test_no_perr_step_garbled_input_fails(points, threshold):
    with pytest.raises(measure.MeasureError):
        bias.no_perr_step(points, threshold)


def supply_responses(steps, fast, settled, full, slow):
    """Responses keyed as the bench keys them, the same for both kinds but for a smaller NMOS."""
    out = ({}, {}, {})
    for step in steps:
        for kind, scale in (("pmos", 1.0), ("nmos", 0.9)):
            out[0][(step, kind)] = fast[step] * scale
            out[1][(step, kind)] = settled[step] * scale
            out[2][(step, kind, "")] = full[step] * scale
            out[2][(step, kind, "_slow")] = slow[step] * scale
    return out


@pytest.mark.parametrize("order", [1, -1])
def test_supply_figures_take_the_worst_way(order):
    steps = [0.010, 0.035, -0.010, -0.035]
    # the worse way is up in one order and down in the other
    up, down = (1.0, 0.5)[::order]
    fast = {0.010: 0.9 * up, 0.035: 0.9 * up, -0.010: -0.9 * down, -0.035: -0.9 * down}
    settled = {step: 2.0 * value for step, value in fast.items()}
    full = {0.010: 600e-12 * up, 0.035: 2100e-12 * up, -0.010: 600e-12 * down, -0.035: 2100e-12 * down}
    slow = {step: value / 12 for step, value in full.items()}
    figures = bias.supply_figures(steps, *supply_responses(steps, fast, settled, full, slow))
    assert figures["supply_fast_pct_per_10mv"] == pytest.approx(0.9 * order)
    assert figures["supply_settled_pct_per_10mv"] == pytest.approx(1.8 * order)
    assert figures["supply_10mv_phase_ps"] == pytest.approx(600)
    assert figures["supply_10mv_slow_phase_ps"] == pytest.approx(50)
    assert figures["supply_up_mv"] == pytest.approx(35) and figures["supply_down_mv"] == pytest.approx(35)
    assert figures["supply_up_phase_ps"] == pytest.approx(2100 * up)
    assert figures["supply_down_slow_phase_ps"] == pytest.approx(175 * down)
    # the worse way sets the largest step without PERR: 50 ps for 10 mV, 175 ps for 35 mV
    assert figures["supply_no_perr_slow_mv"] == pytest.approx(10 * 44.5 / 50)
    assert figures["supply_no_perr_slow_window_mv"] == pytest.approx(10 + 48.9 / 125 * 25)
    assert figures["supply_no_perr_mv"] == pytest.approx(10 * 44.5 / 600)


def test_supply_figures_of_one_way_and_without_a_small_step():
    steps = [-0.010, -0.070]
    fast = {-0.010: 0.94, -0.070: 0.99}
    full = {-0.010: 610e-12, -0.070: 4480e-12}
    slow = {-0.010: 52e-12, -0.070: 359e-12}
    figures = bias.supply_figures(steps, *supply_responses(steps, fast, fast, full, slow))
    assert "supply_up_mv" not in figures and figures["supply_down_mv"] == pytest.approx(70)
    assert figures["supply_down_slow_phase_ps"] == pytest.approx(359)
    assert figures["supply_no_perr_slow_mv"] == pytest.approx(10 * 44.5 / 52)
    with pytest.raises(measure.MeasureError):
        bias.supply_figures([-0.070], *supply_responses([-0.070], fast, fast, full, slow))


def test_carries_hold_both_ends_of_the_code():
    pairs = {frozenset(pair) for pair in bias.CARRIES}
    assert {frozenset((0, 1)), frozenset((254, 255)), frozenset((127, 128))} <= pairs
