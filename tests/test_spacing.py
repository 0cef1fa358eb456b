import numpy as np
import pytest

import edge_spacing
import measure
import mismatch
import spacing as bench

STAGE = 111e-12
TAP = 12e-12
COMBINER = 22e-12


def ring_events(periods=6, fall=None, rise=None, tap=None, combiner=None):
    """Event times of a nine-stage inverting ring whose node 0 rises at 0.1 ns: node rises and
    falls, tap rises and output rises, from each stage's falling and rising delay and each
    node's tap and combiner delay."""
    fall = np.full(9, STAGE) if fall is None else np.asarray(fall)
    rise = np.full(9, STAGE) if rise is None else np.asarray(rise)
    tap = np.full(9, TAP) if tap is None else np.asarray(tap)
    combiner = np.full(9, COMBINER) if combiner is None else np.asarray(combiner)
    rises = {k: [] for k in range(9)}
    falls = {k: [] for k in range(9)}
    t = 0.1e-9
    for index in range(periods * 18):
        node = index % 9
        if index:
            t += rise[node] if (index // 9 + node) % 2 == 0 else fall[node]
        (rises if (index // 9 + node) % 2 == 0 else falls)[node].append(t)
    rises = {k: np.array(v) for k, v in rises.items()}
    falls = {k: np.array(v) for k, v in falls.items()}
    taps = {k: rises[k] + tap[k] for k in range(9)}
    output = np.sort(np.concatenate([taps[k] + combiner[k] for k in range(9)]))
    return rises, falls, taps, output


def errors_of(periods=4, **delays):
    rises, falls, taps, output = ring_events(**delays)
    labels = edge_spacing.label_edges(output, taps, 60e-12)
    means, period = edge_spacing.spacings(output, labels, periods)
    return edge_spacing.spacing_errors(means, period), period


def test_ring_order_of_rising_edges():
    assert edge_spacing.ring_order() == [0, 2, 4, 6, 8, 1, 3, 5, 7]


def test_matched_ring_has_no_spacing_error():
    errors, period = errors_of()
    assert period == pytest.approx(18 * STAGE, rel=1e-12)
    assert max(abs(v) for v in errors.values()) < 1e-18


def test_slow_falling_edge_lands_on_its_spacing():
    # stage 3's output falls 2 ps late: the spacing from node 2 to node 4 grows by 2 ps less
    # a ninth of the period's 2 ps growth, every other spacing shrinks by that ninth
    fall = np.full(9, STAGE)
    fall[3] += 2e-12
    errors, period = errors_of(fall=fall)
    assert period == pytest.approx(18 * STAGE + 2e-12, rel=1e-12)
    assert errors[2] == pytest.approx(2e-12 * 8 / 9, abs=1e-16)
    for node in set(range(9)) - {2}:
        assert errors[node] == pytest.approx(-2e-12 / 9, abs=1e-16)


def test_slow_rising_edge_lands_on_another_spacing():
    # the same shift on stage 3's rising edge moves the spacing from node 1 to node 3
    rise = np.full(9, STAGE)
    rise[3] += 2e-12
    errors, _ = errors_of(rise=rise)
    assert errors[1] == pytest.approx(2e-12 * 8 / 9, abs=1e-16)
    assert errors[2] == pytest.approx(-2e-12 / 9, abs=1e-16)


def test_fast_tap_path_shortens_one_spacing_and_lengthens_the_next():
    tap = np.full(9, TAP)
    tap[4] -= 1e-12
    errors, period = errors_of(tap=tap)
    assert period == pytest.approx(18 * STAGE, rel=1e-12)
    assert errors[2] == pytest.approx(-1e-12, abs=1e-16)
    assert errors[4] == pytest.approx(1e-12, abs=1e-16)


def test_parts_add_up_and_name_their_cause():
    rng = np.random.default_rng(7)
    fall = STAGE + rng.normal(0, 1e-12, 9)
    rise = STAGE + rng.normal(0, 0.5e-12, 9)
    tap = TAP + rng.normal(0, 0.4e-12, 9)
    combiner = COMBINER + rng.normal(0, 0.3e-12, 9)
    rises, falls, taps, output = ring_events(fall=fall, rise=rise, tap=tap, combiner=combiner)
    labels = edge_spacing.label_edges(output, taps, 60e-12)
    means, period = edge_spacing.spacings(output, labels, 4)
    errors = edge_spacing.spacing_errors(means, period)
    parts = edge_spacing.spacing_parts(output, labels, rises, falls, taps, 4)
    for node in range(9):
        split = parts[node]
        assert sum(split.values()) == pytest.approx(errors[node], abs=1e-17)
        after, second = (node + 1) % 9, (node + 2) % 9
        assert split["fall"] == pytest.approx(fall[after] - fall.mean(), abs=1e-17)
        assert split["rise"] == pytest.approx(rise[second] - rise.mean(), abs=1e-17)
        assert split["tap"] == pytest.approx(tap[second] - tap[node], abs=1e-17)
        assert split["combiner"] == pytest.approx(combiner[second] - combiner[node], abs=1e-17)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert edge_spacing.worst({1: 0.5, 2: -3.0, 3: 2.0}) == (2, -3.0)
    assert edge_spacing.worst({3: 2.0, 2: -3.0, 1: 0.5}) == (2, -3.0)
    assert edge_spacing.worst({1: -1.0, 2: 4.0}) == (2, 4.0)
    assert edge_spacing.worst({2: 4.0, 1: -1.0}) == (2, 4.0)


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(measure.MeasureError):
        edge_spacing.worst({})
    with pytest.raises(measure.MeasureError):
        edge_spacing.worst({1: 1.0, 2: float("nan")})


def test_missing_output_edge_fails():
    rises, falls, taps, output = ring_events()
    cut = np.delete(output, output.size - 5)
    labels = edge_spacing.label_edges(cut, taps, 60e-12)
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacings(cut, labels, 4)


def test_too_few_periods_fail():
    rises, falls, taps, output = ring_events(periods=3)
    labels = edge_spacing.label_edges(output, taps, 60e-12)
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacings(output, labels, 4)


def test_edge_with_no_tap_before_it_fails():
    rises, falls, taps, output = ring_events()
    with pytest.raises(measure.MeasureError):
        edge_spacing.label_edges(np.append(output, output[-1] + 150e-12), taps, 60e-12)
    with pytest.raises(measure.MeasureError):
        edge_spacing.label_edges(output, {}, 60e-12)


def test_unsorted_or_garbled_edges_fail():
    rises, falls, taps, output = ring_events()
    labels = edge_spacing.label_edges(output, taps, 60e-12)
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacings(output[::-1], labels[::-1], 4)
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacings(np.where(np.arange(output.size) == 3, np.nan, output), labels, 4)
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacings(output, labels[:-1], 4)


def test_parts_need_every_node():
    rises, falls, taps, output = ring_events()
    labels = edge_spacing.label_edges(output, taps, 60e-12)
    del falls[5]
    with pytest.raises(measure.MeasureError):
        edge_spacing.spacing_parts(output, labels, rises, falls, taps, 4)


def waveform(time, rises, falls, edge=20e-12, vdd=0.665, start_high=False):
    points = [(-1.0, vdd if start_high else 0.0)]
    for t, level in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(t - edge / 2, vdd - level), (t + edge / 2, level)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def test_bench_analysis_of_waveforms():
    # one slow falling stage edge through the bench's own crossing, labelling and power code
    fall = np.full(9, STAGE)
    fall[6] += 1.5e-12
    rises, falls, taps, output = ring_events(periods=7, fall=fall)
    time = np.arange(0.0, 7 * 18 * STAGE, 0.5e-12)
    data = {"time": time, "ivddc": np.full(time.size, -50e-6)}
    for k in range(9):
        data[f"r{k}"] = waveform(time, rises[k], falls[k], edge=60e-12, start_high=k % 2 == 1)
        data[f"t{k}"] = waveform(time, taps[k], falls[k] + TAP + 5e-12, start_high=k % 2 == 1)
    data["ckc"] = waveform(time, output, output + STAGE)
    result = bench.analyse(data, 0.665, 4)
    assert result["period"] == pytest.approx(18 * STAGE + 1.5e-12, rel=1e-6)
    node, value = edge_spacing.worst(result["errors"])
    assert node == 5
    assert value == pytest.approx(1.5e-12 * 8 / 9, abs=2e-15)
    assert result["parts"][5]["fall"] == pytest.approx(1.5e-12 * 8 / 9, abs=2e-15)
    assert result["power"] == pytest.approx(0.665 * 50e-6, rel=1e-9)
    assert abs(result["drift"]) < 1e-6


def test_bench_fails_on_a_missing_or_garbled_output(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "spacing.txt", bench.NAMES)
    (tmp_path / "spacing.txt").write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "spacing.txt", bench.NAMES)


def test_vctrl_for_target_between_two_levels():
    # f = 480 MHz * exp(0.5 (V - 0.32)): 500 MHz at 0.32 + 2 ln(500/480)
    levels = (0.32, 0.40)
    freqs = [480e6 * np.exp(0.5 * (v - 0.32)) for v in levels]
    assert bench.vctrl_for(levels, freqs, 500e6) == pytest.approx(0.32 + 2 * np.log(500 / 480), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        bench.vctrl_for(levels, [480e6, 480e6], 500e6)


NETLIST = """
.subckt inner A Y VDD VSS
N1 Y A VSS VSS nmos_lvt l=20n nfin=4 nf=3 m=1
N2 Y A VDD VDD pmos_lvt l=20n nfin=4 nf=1 m=8
C1 Y VSS 1f
.ends
.subckt outer A Y VDD VSS
Xa A M VDD VSS inner $ first
Xb M Y VDD VSS inner
N9 Y A VSS VSS nmos_lvt l=20n nfin=2 nf=1 m=1
.ends
"""


def test_mismatch_walks_every_transistor_with_its_fins():
    found = mismatch.devices(NETLIST, "outer", ["xdut"])
    assert found == [("n.xdut.xa.n1", 12), ("n.xdut.xa.n2", 32), ("n.xdut.xb.n1", 12),
                     ("n.xdut.xb.n2", 32), ("n.xdut.n9", 2)]
    with pytest.raises(measure.MeasureError):
        mismatch.devices(NETLIST, "nokit_cell", ["xdut"])


def test_mismatch_offsets_scale_with_fins_and_repeat_by_seed():
    wide = mismatch.offsets(2601, [100] * 20000)
    narrow = mismatch.offsets(2601, [4] * 20000)
    assert np.std(wide) == pytest.approx(2.5e-3, rel=0.03)
    assert np.std(narrow) == pytest.approx(12.5e-3, rel=0.03)
    assert np.array_equal(mismatch.offsets(2601, [4, 8]), mismatch.offsets(2601, [4, 8]))
    assert not np.array_equal(mismatch.offsets(2601, [4, 8]), mismatch.offsets(2602, [4, 8]))
    with pytest.raises(measure.MeasureError):
        mismatch.offsets(2601, [4, 0])


def test_mismatch_draw_does_not_depend_on_the_netlist_order():
    found = mismatch.devices(NETLIST, "outer", ["xdut"])
    names, values = mismatch.draw(2601, found)
    again, values_again = mismatch.draw(2601, found[::-1])
    assert names == again == sorted(name for name, _ in found)
    assert np.array_equal(values, values_again)
    with pytest.raises(measure.MeasureError):
        mismatch.draw(2601, found + found[:1])


def test_mismatch_alter_lines():
    text = mismatch.alters(["n.x.n1", "n.x.n2"], [1e-3, -2e-3])
    assert text.splitlines() == ["alter @n.x.n1[delvtrand] = 1.000000e-03",
                                 "alter @n.x.n2[delvtrand] = -2.000000e-03"]
    with pytest.raises(measure.MeasureError):
        mismatch.alters(["n.x.n1"], [1e-3, 2e-3])


def test_band_of_a_crossing_is_its_process_corner_band():
    assert bench.band_for(dict(name="ss_cold", process="ss")) == bench.BAND["ss"] == 2
    assert bench.band_for(dict(name="ff_hot", process="ff")) == 12
    with pytest.raises(bench.spice.SimError):
        bench.band_for(dict(name="nokit"))


def test_band_named_outside_sign_off(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("ECPLL_BAND", "1")
    assert bench.band_for(dict(name="ss_cold", process="ss")) == 1
    # sign-off keeps the corner's band
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert bench.band_for(dict(name="ss", process="ss")) == 2
