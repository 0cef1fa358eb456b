import struct

import numpy as np
import pytest

import dutytrim
import measure
import mismatch


def clock(freq, stop, duty_cycle, step=0.5e-12, edge=20e-12, delay=0.0, vdd=0.7):
    """Trapezoidal clock whose rising edges are centred at delay + k/freq and whose high time at
    half swing is duty_cycle/freq."""
    t = np.arange(0.0, stop, step)
    phase = ((t - delay + edge / 2) * freq) % 1.0
    ramp = edge * freq
    v = np.where(phase < ramp, phase / ramp,
                 np.where(phase < duty_cycle, 1.0,
                          np.where(phase < duty_cycle + ramp, 1.0 - (phase - duty_cycle) / ramp, 0.0)))
    return t, vdd * v


# Duty from crossings

@pytest.mark.parametrize("wanted", [0.45, 0.5, 0.58])
def test_duty_known_clock(wanted):
    t, v = clock(4.5e9, 4e-9, wanted)
    assert dutytrim.duty_cycle(t, v, 0.35, 4e-9, 9) == pytest.approx(wanted, abs=2e-4)


def test_duty_of_the_complement_is_the_rest():
    t, v = clock(4.5e9, 4e-9, 0.4)
    assert dutytrim.duty_cycle(t, 0.7 - v, 0.35, 4e-9, 9) == pytest.approx(0.6, abs=2e-4)


def test_duty_averages_unequal_pulses_over_whole_periods():
    # nine pulses of alternating width, as nine mismatched paths give
    period = 1 / 4.5e9
    t = np.arange(0.0, 3e-9, 0.2e-12)
    widths = np.array([0.52, 0.48, 0.50, 0.54, 0.46, 0.50, 0.51, 0.49, 0.50]) * period
    v = np.zeros_like(t)
    for k in range(13):
        v[(t >= k * period) & (t < k * period + widths[k % 9])] = 0.7
    stop = 10 * period + 1e-13
    assert dutytrim.duty_cycle(t, v, 0.35, stop, 9) == pytest.approx(widths.sum() / (9 * period), abs=1e-4)


def test_duty_needs_enough_periods():
    t, v = clock(4.5e9, 1e-9, 0.5)
    with pytest.raises(dutytrim.DutyError):
        dutytrim.duty_cycle(t, v, 0.35, 1e-9, 9)


def test_duty_of_a_stopped_clock_fails():
    t = np.linspace(0, 2e-9, 1000)
    with pytest.raises(dutytrim.DutyError):
        dutytrim.duty_cycle(t, np.zeros_like(t), 0.35, 2e-9, 9)


def test_duty_garbled_input_fails():
    t, v = clock(4.5e9, 4e-9, 0.5)
    v[100] = np.nan
    with pytest.raises(ValueError):
        dutytrim.duty_cycle(t, v, 0.35, 4e-9, 9)


def test_edges_rise_and_fall_not_swapped():
    # 20 ps rise and 40 ps fall, 0 to 100 %: 20-80 % spans 12 ps and 24 ps
    period = 1 / 4.5e9
    t = np.arange(0.0, 2e-9, 0.1e-12)
    phase = t % period
    v = np.interp(phase, [0, 20e-12, 100e-12, 140e-12, period], [0, 1, 1, 0, 0]) * 0.7
    rise, fall = dutytrim.edge_times(t, v, 0.14, 0.56, 0.2e-9, 1.9e-9)
    assert rise == pytest.approx(12e-12, abs=0.2e-12)
    assert fall == pytest.approx(24e-12, abs=0.2e-12)


def test_mean_and_delay_known():
    t, v = clock(4.5e9, 4e-9, 0.3, edge=1e-12)
    assert dutytrim.mean_value(t, v, 2e-9, 2e-9 + 9 / 4.5e9 - 1e-15) == pytest.approx(0.21, abs=1e-3)
    t2, v2 = clock(4.5e9, 4e-9, 0.3, delay=37e-12)
    assert dutytrim.delay(t, v, v2, 0.35, 1e-9, 3e-9) == pytest.approx(37e-12, abs=0.5e-12)
    assert dutytrim.delay(t, v2, v, 0.35, 1e-9, 3e-9) == pytest.approx(1 / 4.5e9 - 37e-12, abs=0.5e-12)


def test_window_outside_run_fails():
    t, v = clock(4.5e9, 2e-9, 0.5)
    with pytest.raises(dutytrim.DutyError):
        dutytrim.mean_value(t, v, 1e-9, 3e-9)


# Raw files

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_raw_reads_vectors(tmp_path):
    path = tmp_path / "out.raw"
    write_raw(path, ["time", "v(clkout)", "xo.ft2"], [(0, 0.1, 0.3), (1e-12, 0.2, 0.31), (2e-12, 0.3, 0.32)])
    data = dutytrim.read_raw(path)
    assert np.allclose(data["clkout"], [0.1, 0.2, 0.3])
    assert np.allclose(data["xo.ft2"], [0.3, 0.31, 0.32])


def test_raw_missing_or_short_fails(tmp_path):
    with pytest.raises(dutytrim.DutyError):
        dutytrim.read_raw(tmp_path / "none.raw")
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(a)"], [(0, 0.1), (1e-12, 0.2), (2e-12, 0.3)], points=5)
    with pytest.raises(dutytrim.DutyError):
        dutytrim.read_raw(path)
    path.write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(dutytrim.DutyError):
        dutytrim.read_raw(path)


# Codes and the search, against the logic's rules

def test_pins_sign_and_magnitude():
    assert dutytrim.pins(32) == 0b100000
    assert dutytrim.pins(33) == 0b100001
    assert dutytrim.pins(63) == 0b111111
    assert dutytrim.pins(31) == 0b000001
    assert dutytrim.pins(1) == 0b011111
    assert dutytrim.signed(1) == -31 and dutytrim.signed(63) == 31 and dutytrim.signed(32) == 0
    assert dutytrim.signed(0) == -32
    with pytest.raises(dutytrim.DutyError):
        dutytrim.pins(64)


def run_search(duty_of, offset=0.0, chop=0):
    """Search a monotonic duty(code) with a comparator offset in duty, as DHI would give it."""
    search = dutytrim.Search()
    while not search.done:
        seen = duty_of(search.applied) + (offset if chop == 0 else -offset)
        dhi = int(seen > 0.5) ^ chop
        search.decide(dutytrim.above_from_dhi(dhi, chop))
    return search.end


def linear(zero_code_duty, step=0.003):
    return lambda code: zero_code_duty + step * dutytrim.signed(code)


def test_search_finds_the_crossing():
    # duty 51 % at code 0 and 0.3 % a code: 50 % lies between codes -4 and -3
    end = run_search(linear(0.51))
    assert dutytrim.signed(end) == -4
    assert dutytrim.signed(run_search(linear(0.49))) == 3


def test_search_first_trial_is_mid_scale_and_above_rejects_the_bit():
    search = dutytrim.Search()
    assert search.applied == 32
    assert search.decide(True) == 16
    assert search.decide(False) == 24
    with pytest.raises(dutytrim.DutyError):
        _ = search.end


def test_chop_cancels_the_offset_in_either_order():
    law = linear(0.51)
    plain = run_search(law)
    for offset in (0.006, -0.006):
        first = run_search(law, offset, chop=0)
        second = run_search(law, offset, chop=1)
        assert first != second
        final, fail = dutytrim.final_code(first, second)
        assert not fail
        assert abs(final - plain) <= 1


def test_average_rounds_half_up():
    assert dutytrim.final_code(20, 23) == (22, False)
    assert dutytrim.final_code(23, 20) == (22, False)
    assert dutytrim.final_code(20, 24) == (22, False)


def test_saturated_search_keeps_its_end_and_fails():
    # duty far above 50 % at every code: every decision is above, end code 0
    high = run_search(linear(0.62))
    assert high == 0
    assert dutytrim.final_code(high, 30) == (1, True)
    assert dutytrim.final_code(30, high) == (1, True)
    low = run_search(linear(0.38))
    assert low == 63
    assert dutytrim.final_code(low, 40) == (63, True)
    assert dutytrim.final_code(40, low) == (63, True)
    # the first polarity's end is taken when both saturate
    assert dutytrim.final_code(0, 63) == (1, True)
    assert dutytrim.final_code(63, 0) == (63, True)


def test_range_left():
    assert dutytrim.range_left(32) == 31
    assert dutytrim.range_left(1) == 0
    assert dutytrim.range_left(63) == 0
    assert dutytrim.range_left(40) == 23


# Mismatch

NETLIST = """
.subckt inv A Y VDD VSS
NN Y A VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
NP Y A VDD VDD pmos_lvt l=20n nfin=2 nf=2 m=4 $ 16 fins
.ends
.subckt pair A Y VDD VSS
X1 A M VDD VSS inv $ first
X2 M Y VDD VSS inv
.ends
"""


def test_mismatch_names_and_sigma():
    found = mismatch.devices(NETLIST, "pair", ["xp"])
    assert found == [("n.xp.x1.nn", 4), ("n.xp.x1.np", 16), ("n.xp.x2.nn", 4), ("n.xp.x2.np", 16)]
    draws = np.array([mismatch.draw(seed, found)[1] for seed in range(2000)])
    assert np.std(draws[:, 0]) == pytest.approx(0.0125, rel=0.06)
    assert np.std(draws[:, 1]) == pytest.approx(0.00625, rel=0.06)


def test_mismatch_seed_is_fixed_and_named():
    found = mismatch.devices(NETLIST, "pair", ["xp"])
    names, first = mismatch.draw(4501, found)
    assert np.array_equal(first, mismatch.draw(4501, found)[1])
    assert not np.array_equal(first, mismatch.draw(4502, found)[1])
    assert "alter @n.xp.x1.nn[delvtrand] = " in mismatch.alters(names, first)


def test_mismatch_unknown_cell_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.devices(NETLIST, "nokit_cell", ["xp"])


# Worst seed and detector balance

def test_worst_error_either_order_and_sign():
    assert dutytrim.worst_error({1: 50.4, 2: 48.9, 3: 50.8}) == (2, pytest.approx(1.1))
    assert dutytrim.worst_error({3: 50.8, 2: 48.9, 1: 50.4}) == (2, pytest.approx(1.1))
    assert dutytrim.worst_error({1: 51.2, 2: 49.5}) == (1, pytest.approx(1.2))
    assert dutytrim.worst_error({2: 49.5, 1: 51.2}) == (1, pytest.approx(1.2))
    with pytest.raises(dutytrim.DutyError):
        dutytrim.worst_error({})


def test_balance_point_known_and_unbracketed():
    # difference of the averages in V against duty: zero at 49.7 %
    points = [(0.02, 0.51), (-0.004, 0.495), (0.002, 0.498), (-0.03, 0.475)]
    assert dutytrim.balance_point(points) == pytest.approx(0.497)
    assert dutytrim.balance_point(points[::-1]) == pytest.approx(0.497)
    assert dutytrim.balance_point([(0.01, 0.5), (0.02, 0.51)]) is None
