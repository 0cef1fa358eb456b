from pathlib import Path

import numpy as np
import pytest

import measure
import blocks
import mismatch
import spice


def test_guess_code_interpolates_the_period():
    # periods 1 ns (code 0) to 4.1 ns (code 31): 2.5 ns lies at code 15
    assert blocks.guess_code(1e9, 1 / 4.1e-9, 400e6) == 15
    with pytest.raises(measure.MeasureError):
        blocks.guess_code(1e9, 1 / 4.1e-9, 200e6)
    with pytest.raises(measure.MeasureError):
        blocks.guess_code(1e9, 1 / 4.1e-9, 1.2e9)


def test_kvco_per_volt_of_a_line_and_a_parabola():
    levels = blocks.VCTRL_LEVELS
    line = [500e6 + 150e6 * (v - 0.35) for v in levels]
    got = blocks.kvco_per_volt(line)
    assert got == pytest.approx([150e6 / f for f in line])
    # a parabola: the slope differs at the two ends, and the order of the points matters
    bent = [500e6 + 150e6 * (v - 0.35) - 1e9 * (v - 0.35) ** 2 for v in levels]
    low, _, high = blocks.kvco_per_volt(bent)
    assert low == pytest.approx((150e6 + 2e9 * 0.07) / bent[0])
    assert high == pytest.approx((150e6 - 2e9 * 0.07) / bent[2])


def test_lock_voltage():
    line = [480e6 + 150e6 * (v - 0.35) for v in blocks.VCTRL_LEVELS]
    assert blocks.lock_voltage(line, 500e6) == pytest.approx(0.35 + 20 / 150)
    with pytest.raises(measure.MeasureError):
        blocks.lock_voltage(line, 700e6)


def test_devices_and_mismatch_alters():
    text = """.subckt leaf A B VSS
N1 A B VSS VSS nmos_lvt l=20n nfin=4 nf=2 m=3
C1 A VSS 1f
.ends
.subckt top A VSS
Xa A b VSS leaf $ a comment with words
N2 A A VSS VSS nmos_lvt l=40n nfin=16 nf=1 m=1
.ends
"""
    assert mismatch.devices(text, "top", ["xdut"]) == [("n.xdut.xa.n1", 24), ("n.xdut.n2", 16)]
    alters = blocks.mismatch_alters(text, [("top", "xdut")]).splitlines()
    assert alters[0].strip() == f"alter @n.xdut.xa.n1[delvtrand] = {0.025 / np.sqrt(24):.6g} * sgauss(0)"
    with pytest.raises(measure.MeasureError):
        mismatch.devices(text, "missing", ["x"])


def test_kick_pwl_carries_the_charge():
    pwl = np.array(blocks.kick_pwl([1e-9], 40e-15).split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(pwl[:, 1], pwl[:, 0]) == pytest.approx(40e-15, rel=1e-9)


def test_levels_pwl_holds_each_level():
    pwl = np.array(blocks.levels_pwl(10e-9).split(), dtype=float).reshape(-1, 2)
    assert np.interp(5e-9, pwl[:, 0], pwl[:, 1]) == pytest.approx(0.28)
    assert np.interp(25e-9, pwl[:, 0], pwl[:, 1]) == pytest.approx(0.42)


def test_read_columns_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1 2\n3 4\n")
    assert blocks.read_columns(good, 2).shape == (2, 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 x\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_columns(bad, 2)
    with pytest.raises(measure.MeasureError):
        blocks.read_columns(good, 4)
    with pytest.raises(measure.MeasureError):
        blocks.read_columns(tmp_path / "missing.txt", 2)


def test_ring_probe_brings_out_the_inner_nodes():
    text = blocks.ring_probe_text()
    header = [line for line in text.splitlines() if line.lower().startswith(".subckt")][0]
    assert header.split()[1] == "ring_probe"
    assert header.split()[-4:] == list(blocks.PROBED)
    assert ".ends ring_probe" in text


def test_ring_probe_without_the_node_fails(monkeypatch, tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "ring.sp").write_text(".subckt ring A B\nX1 A B VBP VBN cell\n.ends ring\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimError):
        blocks.ring_probe_text()


class SerialPool:
    def map(self, function, jobs):
        return [function(job) for job in jobs]


@pytest.mark.parametrize("reverse", [False, True])
def test_nearest_band_moves_to_the_nearer_code(monkeypatch, reverse):
    # true periods are linear in the code, but the guess from the ends lands one code off
    def f_of(code):
        return 1 / (1e-9 + code * 0.1e-9)

    def fake_fit(job):
        _, _, code, _ = job
        f = f_of(code)
        return code, [0.95 * f, f, 1.05 * f], 10.0

    monkeypatch.setattr(blocks, "fit_job", fake_fit)
    targets = {"a": f_of(12.1), "b": f_of(20.3)}
    if reverse:
        targets = dict(reversed(list(targets.items())))
    # end codes that put the guesses one code low
    picked, cpu = blocks.nearest_band(spice.CORNERS["tt"], "unused", SerialPool(), targets,
                                      f_of(0), f_of(31.0 * 1.08))
    assert picked["a"]["code"] == 12 and picked["b"]["code"] == 20
    assert picked["a"]["step_pct"] > 0


CASES = Path(__file__).resolve().parent / "cases"


def test_bias_gains_of_a_tt_run():
    gains = blocks.read_bias_gains(CASES / "model_bias_gains_tt.txt")
    assert gains["kp"] == pytest.approx(-8.5928, rel=1e-4)
    assert gains["kn"] == pytest.approx(11.4975, rel=1e-4)
    # each line carries half of the stage current's tuning
    assert gains["part_p"] == pytest.approx(0.5 * 8.5928 * 0.0650157, rel=1e-4)
    assert gains["part_n"] == pytest.approx(0.5 * 11.4975 * 0.0491918, rel=1e-4)


@pytest.mark.parametrize("name", ["against", "sign", "cut"])
def test_bias_gains_garbled_fail(name):
    with pytest.raises(measure.MeasureError):
        blocks.read_bias_gains(CASES / f"model_bias_gains_{name}.txt")


def test_bias_gains_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_bias_gains(tmp_path / "bias_gains.txt")
    (tmp_path / "two.txt").write_text((CASES / "model_bias_gains_tt.txt").read_text() * 2)
    with pytest.raises(measure.MeasureError):
        blocks.read_bias_gains(tmp_path / "two.txt")


def ring_wave(t, f_before, f_after, step, vdd=0.7, delay=0.0):
    # phase runs at f_before up to the step and at f_after from it on
    phase = np.where(t < step, f_before * t, f_before * step + f_after * (t - step))
    return vdd / 2 * (1 + np.tanh(6 * np.sin(2 * np.pi * (phase - delay))))


@pytest.mark.parametrize("f_after, want", [(497.5e6, 0.5), (501e6, -0.2)])
def test_supply_pushing_of_a_known_step(f_after, want):
    period = 2e-9
    before, step, after = blocks.supply_step_times(20e-9, period)
    assert before[0] < before[1] == step < after[0] < after[1]
    t = np.arange(0, after[1] + 1e-9, 1e-12)
    data = dict(time=t, r0=ring_wave(t, 500e6, f_after, step),
                r8=ring_wave(t, 500e6, f_after, step, delay=1 / 18))
    windows = dict(before=before, after=after)
    assert blocks.supply_pushing(data, windows, 0.7) == pytest.approx(want, rel=0.01)
    # the same change read for a 20 mV step is half the pushing
    assert blocks.supply_pushing(data, windows, 0.7, 0.02) == pytest.approx(want / 2, rel=0.01)


def test_supply_pushing_needs_edges():
    t = np.arange(0, 40e-9, 1e-12)
    flat = np.full_like(t, 0.1)
    data = dict(time=t, r0=flat, r8=flat)
    windows = dict(before=(20e-9, 29e-9), after=(31e-9, 39e-9))
    with pytest.raises(measure.MeasureError):
        blocks.supply_pushing(data, windows, 0.7)
    with pytest.raises(measure.MeasureError):
        blocks.supply_pushing(dict(time=t, r0=ring_wave(t, 5e8, 5e8, 30e-9),
                                   r8=ring_wave(t, 5e8, 5e8, 30e-9)), windows, 0.7, 0.0)


def test_ckr_frequency_from_both_edges():
    # a 30 % duty clock at 400 MHz read over 2.5 periods, at either phase
    t = np.arange(0, 20e-9, 1e-12)
    for delay in (0.0, 0.4):
        ckr = 0.7 * ((400e6 * t - delay) % 1 < 0.3)
        data = dict(time=t, ckr=ckr.astype(float))
        start = 5e-9
        got = blocks.ckr_frequency(data, 0.7, start, start + 2.5 / 400e6)
        assert got == pytest.approx(400e6, rel=2e-3)
    # one period and a half holds a single edge of one kind
    with pytest.raises(measure.MeasureError):
        blocks.ckr_frequency(data, 0.7, 5e-9, 5e-9 + 1.5 / 400e6)


def test_step_limit_by_corner_and_band():
    assert blocks.step_limit(dict(name="tt")) == "2p"
    assert blocks.step_limit(dict(name="ss"), slow=True) == "3p"
    assert blocks.step_limit(dict(name="ff"), slow=True) == blocks.step_limit(dict(name="ff")) == "1.5p"


def test_bias_op_of_a_tt_run(tmp_path):
    vbp, vbn = blocks.read_bias_op(CASES / "model_bias_op_tt.txt", 0.7)
    assert (vbp, vbn) == pytest.approx((0.274409, 0.381061), abs=1e-6)
    # a line outside the supply, or a short row, fails
    (tmp_path / "below.txt").write_text(" 7.0e-01 -1.0e+00  7.0e-01  3.8e-01\n")
    (tmp_path / "short.txt").write_text(" 7.0e-01  2.7e-01\n")
    for name in ("below.txt", "short.txt", "missing.txt"):
        with pytest.raises(measure.MeasureError):
            blocks.read_bias_op(tmp_path / name, 0.7)


def stage_log(currents):
    return "\n".join(["Note: noise analysis"] + [f"vout#branch = {i}" for i in currents]) + "\n"


def test_false_stage_operating_points_found_by_index():
    text = stage_log(["3.432920e-03", "-4.52333e+09", "-3.86494e-03", "-2.44702e+10"])
    assert blocks.false_operating_points(text, 4) == [1, 3]


def test_true_stage_operating_points_pass_either_sign():
    text = stage_log(["3.432920e-03", "-3.86494e-03", "2.019536e-05"])
    assert blocks.false_operating_points(text, 3) == []


def test_stage_operating_point_beyond_the_limit_either_sign():
    limit = blocks.STAGE_CURRENT_LIMIT_A
    assert blocks.false_operating_points(stage_log([2 * limit, 0.5 * limit]), 2) == [0]
    assert blocks.false_operating_points(stage_log([0.5 * limit, -2 * limit]), 2) == [1]


def test_stage_operating_point_not_a_number_is_false():
    assert blocks.false_operating_points(stage_log(["nan", "1e-3"]), 2) == [0]


def test_missing_or_extra_stage_operating_points_fail():
    with pytest.raises(measure.MeasureError):
        blocks.false_operating_points(stage_log(["1e-3"]), 2)
    with pytest.raises(measure.MeasureError):
        blocks.false_operating_points(stage_log(["1e-3", "2e-3", "3e-3"]), 2)
    with pytest.raises(measure.MeasureError):
        blocks.false_operating_points("ngspice aborted\n", 1)


def test_step_limit_of_a_crossing_takes_its_process_corner():
    assert blocks.step_limit(dict(name="ff_hot", process="ff")) == "1.5p"
    assert blocks.step_limit(dict(name="ss_cold", process="ss"), slow=True) == "3p"


def test_reset_pulse_retries_once_with_the_window_deck_options(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, corner):
        decks.append(deck)
        if len(decks) == 1:
            error = blocks.spice.SimError("op failed")
            error.cpu = 3.0
            raise error
        return "", 5.0

    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks, "read_reset_pulse", lambda folder, vdd: [80e-12, 81e-12])
    widths, cpu = blocks.reset_pulse(dict(name="ss_cold", process="ss", vdd=0.665), tmp_path)
    assert cpu == 8.0
    assert "rshunt=1e9" not in decks[0] and "itl1=1000 itl2=1000 rshunt=1e9" in decks[1]


def test_reset_pulse_fails_when_the_retry_fails(monkeypatch, tmp_path):
    def run(deck, folder, corner):
        raise blocks.spice.SimError("op failed")

    monkeypatch.setattr(blocks.spice, "run", run)
    with pytest.raises(blocks.spice.SimError):
        blocks.reset_pulse(dict(name="ss_cold", process="ss", vdd=0.665), tmp_path)
