import numpy as np
import pytest

import loop
import measure
import spice


def test_verdict_right_count_and_sign():
    assert loop.ten_cycle_verdict([5] * 10, [5] * 18, -2e-3, 30e-12) == (True, True)


@pytest.mark.parametrize("dv, shift", [(2e-3, 30e-12), (-2e-3, -30e-12), (2e-3, -30e-12)])
def test_verdict_wrong_sign(dv, shift):
    assert loop.ten_cycle_verdict([5] * 10, [5] * 18, dv, shift) == (True, False)


@pytest.mark.parametrize("counts", [[5, 5, 4, 5], [5, 10, 5], [6, 5, 5]])
def test_verdict_wrong_count_either_place(counts):
    assert loop.ten_cycle_verdict(counts, [5] * 9, -1e-3, 1e-12)[0] is False
    assert loop.ten_cycle_verdict([5] * 9, counts, -1e-3, 1e-12)[0] is False


def test_verdict_garbled():
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_verdict([], [5], -1e-3, 1e-12)
    with pytest.raises(measure.MeasureError):
        loop.ten_cycle_verdict([5], [5], float("nan"), 1e-12)


def test_lock_voltage_solves_the_fit():
    # 480 MHz at VMID, 150 MHz/V: 500 MHz at 0.35 + 20/150 V
    assert loop.lock_voltage([480e6, 150e6, 0.0]) == pytest.approx(0.35 + 20 / 150, abs=1e-6)
    assert loop.lock_voltage([520e6, 150e6, 0.0]) == pytest.approx(0.35 - 20 / 150, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage([300e6, 150e6, 0.0])


def test_loop_gain_ratio():
    # 50 uA at N = 5 and 150 MHz/V is the nominal gain; it scales with code and Kvco
    assert loop.loop_gain_ratio(20, 150e6) == pytest.approx(1.0)
    assert loop.loop_gain_ratio(20, 300e6) == pytest.approx(2.0)
    assert loop.loop_gain_ratio(10, 150e6) == pytest.approx(0.5)


def test_register_pump_code_at_every_corner():
    assert loop.ICP_CODE == loop.registers.ICP_CODE[5]
    assert set(loop.TEN_CYCLE_CORNERS) == {"tt", "ss", "ff"}


def test_reference_edges_and_step():
    text = loop.ref_pwl(5e-9, 4, step_at=2)
    t = np.array([float(x) for x in text.split()[0::2]])
    v = np.array([x for x in text.split()[1::2]])
    rises = t[1::4][:6] + loop.REF_RAMP / 2
    assert rises[:2] == pytest.approx([5e-9, 15e-9])
    assert rises[2] == pytest.approx(26e-9)
    assert np.all(np.diff(t) > 0)
    assert v[0] == "{vdd*0}"


@pytest.mark.parametrize("offset", [-42e-12, 30e-12])
def test_ring_cycles_per_reference_either_side_of_lock(offset):
    ref = np.arange(11) * 10e-9
    ck = np.arange(56) * 2e-9 + offset
    assert list(loop.ring_cycles_per_reference(ref, ck)) == [5] * 10
    # the ring at 4 cycles a period shows as a short count, not a pass
    slow = np.arange(45) * 2.5e-9 + offset
    assert list(loop.ring_cycles_per_reference(ref, slow)) == [4] * 10
    with pytest.raises(measure.MeasureError):
        loop.ring_cycles_per_reference(ref, ck[:1])


def test_model_deviation_first_order():
    t = np.arange(1, 11) * 10e-9
    measured = 1e-9 * np.exp(-t / 50e-9)
    assert loop.model_deviation(t, measured, lambda x: 1e-9 * np.exp(-x / 50e-9)) == pytest.approx(0, abs=1e-9)
    # 10 ps off everywhere is 1 % of the 1 ns step
    assert loop.model_deviation(t, measured + 10e-12, lambda x: 1e-9 * np.exp(-x / 50e-9)) == pytest.approx(1.0)


def test_missing_model_fails(monkeypatch):
    import sys

    monkeypatch.setitem(sys.modules, "pll", None)
    preset = dict(icp=20, kvco=150e6)
    with pytest.raises(ImportError):
        loop.model_response(preset, 1.0, 1.0)


def test_corner_spread(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RSPREAD", raising=False)
    monkeypatch.delenv("SIGNOFF_CSPREAD", raising=False)
    assert loop.corner_spread(dict(header=spice.corner_header("ss"))) == (1.15, 1.10)
    monkeypatch.setenv("SIGNOFF_RSPREAD", "0.85")
    monkeypatch.setenv("SIGNOFF_CSPREAD", "0.9")
    assert loop.corner_spread(dict(header=spice.corner_header("tt"))) == (0.85, 0.9)


def test_one_run_holds_the_drift_cycles_and_ten_after_the_step():
    assert loop.TEN_CYCLES == 10
    assert loop.STEP_CYCLE == loop.DRIFT_CYCLES >= 3
    assert loop.TEN_WINDOW == pytest.approx(loop.TEN_CYCLES * loop.REF_PERIOD)
    assert loop.TEN_RUN == "step10"
    values = loop.ten_values(12, 12, 0.34, 4e-9, True, 0.7, "ff")
    cycles = loop.DRIFT_CYCLES + loop.TEN_CYCLES
    stop = 4e-9 + cycles * loop.REF_PERIOD + loop.STEP + loop.TEN_TAIL
    assert float(values["TSTOP"]) == pytest.approx(stop, rel=1e-3)
    assert values["TMAX"] == "2p"
    rises = np.array([float(x) for x in values["REF_PWL"].split()[0::2]])[1::4] + loop.REF_RAMP / 2
    assert np.diff(rises)[:loop.STEP_CYCLE - 1] == pytest.approx([10e-9] * (loop.STEP_CYCLE - 1))
    assert rises[loop.STEP_CYCLE] - rises[loop.STEP_CYCLE - 1] == pytest.approx(11e-9)
    # the last REF edge and its FB edge lie inside the run
    assert rises[cycles] < stop - 1e-9


def test_reference_ramp_is_centred_on_the_edge():
    text = loop.ref_pwl(5e-9, 2)
    t = np.array([float(x) for x in text.split()[0::2]])
    # low corner, high corner of the first rise
    assert t[1] == pytest.approx(5e-9 - loop.REF_RAMP / 2)
    assert t[2] == pytest.approx(5e-9 + loop.REF_RAMP / 2)
    assert (t[1] + t[2]) / 2 == pytest.approx(5e-9)


# Drift removal of the ten-cycle run. Synthetic runs: REF every 10 ns from 5 ns, the step at
# edge P = STEP_CYCLE, and FB edges placed from a chosen detector error (REF less FB).

T = 10e-9
P = loop.STEP_CYCLE
EDGES = P + loop.TEN_CYCLES + 1


def kick(times):
    return np.exp(-np.asarray(times) / 30e-9)


def offset(times):
    # a ring fast by a unit fraction, pulled in by the loop
    t = np.asarray(times)
    return 40e-9 * (1 - np.exp(-t / 40e-9))


SHAPES = (kick, offset)


def synthetic_edges(drift, response):
    """REF edges with the step and FB edges for a detector error of drift plus response."""
    k = np.arange(EDGES)
    unstepped = 5e-9 + k * T
    ref = unstepped + np.where(k >= P, loop.STEP, 0.0)
    return ref, ref - (drift + response)


def drift_of(times, constant=-20e-12, phase=35e-12, fraction=-2e-4):
    return constant + phase * kick(times) + fraction * offset(times)


def step_response(k, tau=25e-9):
    return np.where(k >= P, loop.STEP * np.exp(-(k - P) * T / tau), 0.0)


def test_pure_drift_gives_no_step_response():
    k = np.arange(EDGES)
    drift = drift_of(k * T)
    ref, fb = synthetic_edges(drift, 0.0)
    # the same drift with no step at all
    removal = loop.remove_drift(ref - np.where(k >= P, loop.STEP, 0.0), fb - np.where(k >= P, loop.STEP, 0.0),
                                SHAPES, step=0.0)
    assert np.max(np.abs(removal["response"])) < 1e-16
    assert removal["drift"] == pytest.approx(drift, abs=1e-16)
    assert removal["coeff"] == pytest.approx([-20e-12, 35e-12, -2e-4], rel=1e-6)
    # a loop that ignores the step keeps the applied step at every edge after it
    removal = loop.remove_drift(ref, ref - drift - np.where(k >= P, loop.STEP, 0.0), SHAPES)
    assert removal["response"][P:] == pytest.approx([loop.STEP] * (EDGES - P), abs=1e-16)
    assert np.max(np.abs(removal["response"][:P])) < 1e-16


@pytest.mark.parametrize("constant, phase, fraction", [(-20e-12, 35e-12, -2e-4), (15e-12, -60e-12, 5e-4)])
def test_known_step_on_a_drift_is_recovered(constant, phase, fraction):
    k = np.arange(EDGES)
    drift = drift_of(k * T, constant, phase, fraction)
    response = step_response(k)
    ref, fb = synthetic_edges(drift, response)
    removal = loop.remove_drift(ref, fb, SHAPES)
    assert removal["response"] == pytest.approx(response, abs=1e-15)
    assert removal["residual"] < 1e-16
    # without the removal the drift would show: 14 to 39 ps at the last edge
    assert abs((removal["errors"] - response)[-1]) > 10e-12


def test_drift_removal_uses_only_the_cycles_before_the_step():
    # a step response that starts early (edge P itself moved) is not taken for drift
    k = np.arange(EDGES)
    drift = drift_of(k * T)
    response = step_response(k)
    ref, fb = synthetic_edges(drift, response)
    fb_late = fb.copy()
    fb_late[P + 1:] += 50e-12
    removal = loop.remove_drift(ref, fb_late, SHAPES)
    assert removal["drift"] == pytest.approx(drift, abs=1e-16)
    assert removal["response"][P + 1:] == pytest.approx(response[P + 1:] - 50e-12, abs=1e-15)


def test_drift_outside_the_fitted_shapes_leaves_a_residual():
    # a drift the shapes cannot follow (a 12 ns decay, not 30 ns) shows in the rms residual
    k = np.arange(EDGES)
    drift = 30e-12 * np.exp(-k * T / 12e-9)
    ref, fb = synthetic_edges(drift, step_response(k))
    assert loop.remove_drift(ref, fb, SHAPES)["residual"] > 0.05e-12


def test_drift_fit_fails_on_short_or_garbled_input():
    t = np.arange(4) * T
    y = drift_of(t)
    with pytest.raises(measure.MeasureError):
        loop.fit_drift(t[:3], y[:3], SHAPES)
    with pytest.raises(measure.MeasureError):
        loop.fit_drift(t, y[:3], SHAPES)
    with pytest.raises(measure.MeasureError):
        loop.fit_drift(t, np.where(t > 15e-9, np.nan, y), SHAPES)
    with pytest.raises(measure.MeasureError):
        loop.fit_drift(t, y, (kick, kick))
    with pytest.raises(measure.MeasureError):
        loop.fit_drift(t, y, (kick, lambda x: np.zeros_like(x)))


def test_drift_removal_fails_on_short_or_garbled_runs():
    k = np.arange(EDGES)
    ref, fb = synthetic_edges(drift_of(k * T), step_response(k))
    # too few cycles before the step
    with pytest.raises(measure.MeasureError):
        loop.remove_drift(ref, fb, SHAPES, step_cycle=2)
    # a run that ends at the step
    with pytest.raises(measure.MeasureError):
        loop.remove_drift(ref[:P + 2], fb[:P + 2], SHAPES)
    # a missing FB edge
    with pytest.raises(measure.MeasureError):
        loop.remove_drift(ref, np.delete(fb, 6), SHAPES)
    with pytest.raises(measure.MeasureError):
        loop.remove_drift(ref, fb, SHAPES, step_cycle=0)


def square_wave(t, rises, width, vdd=0.7, edge=20e-12):
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.clip(np.minimum((t - r) / edge + 0.5, (r + width - t) / edge + 0.5), 0, 1))
    return vdd * v


def synthetic_run(sign=1.0, dip=-20e-3):
    """A run whose loop pulls FB later (sign 1) or earlier (sign -1) after the late REF, with VCTRL
    dipping by dip (V) over the cycles after the step on top of a drift level."""
    k = np.arange(EDGES)
    drift = drift_of(k * T)
    response = np.where(k >= P, loop.STEP - sign * (loop.STEP - step_response(k)), 0.0)
    ref, fb = synthetic_edges(drift, response)
    t = np.arange(0, ref[-1] + 2e-9, 2e-12)
    kvco_per_v = 0.5
    # VCTRL of the drift: the drift's ring frequency through Kvco, about 0.32 V
    unstepped = ref - np.where(k >= P, loop.STEP, 0.0)
    level = 0.32 + np.diff(drift) / T / kvco_per_v
    cycle = np.clip(np.searchsorted(unstepped, t, side="right") - 1, 0, level.size - 1)
    vctrl = level[cycle] + np.where(t >= ref[P], dip, 0.0)
    run = dict(time=t, ref=square_wave(t, ref, 5e-9), fb=square_wave(t, fb, 5e-9), vctrl=vctrl)
    return run, ref, response, kvco_per_v


def test_ten_cycle_figures_right_sign():
    run, ref, response, kvco_per_v = synthetic_run()
    preset = dict(kvco=kvco_per_v * loop.FNOM)
    figures, removal, dv, shift = loop.ten_cycle_figures(run, 0.7, preset, SHAPES, lambda x: loop.STEP * np.exp(-x / 25e-9))
    assert removal["response"] == pytest.approx(response, abs=0.05e-12)
    assert dv == pytest.approx(-20e-3, abs=0.05e-3)
    assert shift == pytest.approx(loop.STEP - response[-1], abs=0.05e-12)
    assert figures["model_error_ten_pct"] == pytest.approx(0, abs=0.01)
    assert loop.ten_cycle_verdict([5] * 13, [5] * 12, dv, shift) == (True, True)


def test_ten_cycle_figures_wrong_sign():
    run, ref, response, kvco_per_v = synthetic_run(sign=-1.0, dip=+20e-3)
    preset = dict(kvco=kvco_per_v * loop.FNOM)
    _, _, dv, shift = loop.ten_cycle_figures(run, 0.7, preset, SHAPES, lambda x: loop.STEP * np.exp(-x / 25e-9))
    assert dv == pytest.approx(20e-3, abs=0.05e-3)
    assert shift < -0.5e-9
    assert loop.ten_cycle_verdict([5] * 13, [5] * 12, dv, shift) == (True, False)


def test_vctrl_drift_follows_the_ring_frequency():
    # a phase drift of 3 ps a cycle is the ring 0.03 % fast, 0.6 mV of VCTRL at 0.5 /V
    k = np.arange(EDGES)
    unstepped = 5e-9 + k * T
    removal = dict(unstepped=unstepped, drift=3e-12 * k)
    t = np.arange(0, unstepped[-1] + 1e-9, 5e-12)
    vctrl = np.full_like(t, 0.3206)
    level = loop.vctrl_drift(t, vctrl, removal, 0.5)
    assert level == pytest.approx([0.3206] * (EDGES - 1), abs=1e-9)
    # the same VCTRL with the ring slowing by 1 ps a cycle more each cycle
    removal["drift"] = 3e-12 * k - 0.5e-12 * k * (k - 1)
    level = loop.vctrl_drift(t, vctrl, removal, 0.5)
    assert np.diff(level) == pytest.approx([-0.2e-3] * (EDGES - 2), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.vctrl_drift(t, vctrl, removal, -0.5)
    with pytest.raises(measure.MeasureError):
        loop.vctrl_drift(t[t < 20e-9], vctrl[t < 20e-9], removal, 0.5)


def test_count_boundaries_keep_the_ring_edges_clear_after_the_step():
    # The ring sits 10 ps late of REF before the step and then moves 1 ns later over ten cycles.
    # Boundaries from the late REF edges fall on the ring's edges there and miscount.
    k = np.arange(EDGES)
    unstepped = 5e-9 + k * T
    ref = unstepped + np.where(k >= P, loop.STEP, 0.0)
    lag = -10e-12 + np.clip((np.arange(0, 140e-9, 2e-9) - unstepped[P]) / 100e-9, 0, 1) * loop.STEP
    ck = 5e-9 + np.arange(0, 140e-9, 2e-9) + lag
    counts = loop.ring_cycles_per_reference(loop.count_boundaries(ref), ck)
    assert list(counts) == [5] * (EDGES - 1)
    assert list(loop.ring_cycles_per_reference(ref, ck)) != [5] * (EDGES - 1)
    with pytest.raises(measure.MeasureError):
        loop.count_boundaries(ref, step_cycle=0)
    with pytest.raises(measure.MeasureError):
        loop.count_boundaries(ref[:P], step_cycle=P)


def test_model_drift_shapes_at_the_preset():
    # The bench's shapes: a 1 s kick reads 1 at once and decays; a fast ring raises REF less FB.
    preset = dict(icp=12, kvco=270e6)
    kick_shape, offset_shape = loop.drift_shapes(preset, 1.0, 1.0)
    t = np.arange(0, 14) * T
    assert kick_shape(t)[0] == pytest.approx(1.0)
    assert abs(kick_shape(t)[10]) < 0.1
    assert offset_shape(t)[0] == pytest.approx(0.0, abs=1e-12)
    # 1e-4 fast gives 1 ps in the first cycle
    assert 1e-4 * offset_shape(t)[1] == pytest.approx(1e-12, rel=0.1)
    # a drift made by these shapes, with a step on it, comes back exactly
    drift = -15e-12 + 30e-12 * kick_shape(t) + 1e-4 * offset_shape(t)
    response = step_response(np.arange(14))
    ref, fb = synthetic_edges(drift, response)
    removal = loop.remove_drift(ref, fb, (kick_shape, offset_shape))
    assert removal["response"] == pytest.approx(response, abs=1e-15)


@pytest.mark.parametrize("phase, fraction", [(35e-12, -2e-4), (-40e-12, 3e-4)])
def test_drift_of_a_faster_loop_than_the_model(phase, fraction):
    # The shapes come from the model, and the transistor loop pulls in faster than it. With
    # 25 % more loop gain than the shapes, the removal keeps within a third of the drift over
    # the ten cycles, where a straight line through the same four errors misses by half of it.
    t = np.arange(14) * T
    k = np.arange(14)
    shapes = loop.drift_shapes(dict(icp=12, kvco=270e6), 1.0, 1.0)
    faster = loop.drift_shapes(dict(icp=12, kvco=270e6 * 1.25), 1.0, 1.0)
    drift = -20e-12 + phase * faster[0](t) + fraction * faster[1](t)
    response = step_response(k)
    ref, fb = synthetic_edges(drift, response)
    error = np.max(np.abs((loop.remove_drift(ref, fb, shapes)["response"] - response)[P:]))
    line = np.polyval(np.polyfit(k[:P + 1], drift[:P + 1], 1), k) - drift
    span = np.ptp(drift[P:])
    assert error < span / 3
    assert np.max(np.abs(line[P:])) > span / 2
