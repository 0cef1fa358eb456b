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
