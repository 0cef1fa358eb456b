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


def test_mean_difference_sign_and_size():
    t = np.linspace(0, 100e-9, 1001)
    base = dict(time=t, vctrl=np.full_like(t, 0.35))
    # a dip of 20 mV that overshoots by 2 mV at the end still averages below the other run
    dip = 0.35 - 0.02 * np.exp(-t / 20e-9) + 0.002 * (t / 100e-9) ** 4
    stepped = dict(time=t, vctrl=dip)
    assert stepped["vctrl"][-1] > 0.35
    mean = loop.mean_difference(stepped, base, 0.0)
    assert mean == pytest.approx(-0.02 * 20e-9 * (1 - np.exp(-5)) / 100e-9 + 0.002 / 5, rel=1e-3)
    assert loop.mean_difference(base, stepped, 0.0) == pytest.approx(-mean)
    with pytest.raises(measure.MeasureError):
        loop.mean_difference(stepped, base, 200e-9)


def test_short_runs_hold_the_power_window_and_the_comparison():
    # power is read over the last five REF cycles, and the model window spans every cycle
    assert loop.TEN_CYCLES >= 5
    assert loop.TEN_WINDOW == pytest.approx(loop.TEN_CYCLES * loop.REF_PERIOD)
    values = loop.ten_values(12, 12, 0.34, 4e-9, True, 0.7, "ff")
    assert float(values["TSTOP"]) == pytest.approx(4e-9 + (loop.TEN_CYCLES + 0.5) * loop.REF_PERIOD, rel=1e-3)
    assert values["TMAX"] == "2p"


def test_reference_ramp_is_centred_on_the_edge():
    text = loop.ref_pwl(5e-9, 2)
    t = np.array([float(x) for x in text.split()[0::2]])
    # low corner, high corner of the first rise
    assert t[1] == pytest.approx(5e-9 - loop.REF_RAMP / 2)
    assert t[2] == pytest.approx(5e-9 + loop.REF_RAMP / 2)
    assert (t[1] + t[2]) / 2 == pytest.approx(5e-9)
