import numpy as np
import pytest

import loop_full
import measure

VDD = 0.7


def clock(t, edges, width=2e-9, ramp=50e-12):
    """Square pulses of VDD rising at each edge time, with linear ramps."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, VDD * np.clip((t - edge + ramp / 2) / ramp, 0, 1)
                       * np.clip((edge + width - t + ramp / 2) / ramp, 0, 1))
    return v


def write_raw(path, names, columns, cut=0):
    header = ("Title: whole loop\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: 0\nVariables:\n"
              + "".join(f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}\n" for k, name in enumerate(names))
              + "Binary:\n")
    body = np.column_stack(columns).astype(np.float64).tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def test_raw_file_known_values(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(ref)", "v(fb)"], [t, 2 * t, -t])
    data = loop_full.read_raw(tmp_path / "a.raw")
    assert data["time"] == pytest.approx(t)
    assert data["v(ref)"] == pytest.approx(2 * t)
    assert data["v(fb)"] == pytest.approx(-t)


def test_raw_file_cut_in_a_point_keeps_the_whole_points(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    # a run still going stops mid-point: 11 points less 12 bytes leaves 10 whole ones
    write_raw(tmp_path / "a.raw", ["time", "v(ref)", "v(fb)"], [t, 2 * t, -t], cut=12)
    data = loop_full.read_raw(tmp_path / "a.raw")
    assert data["time"].size == 10
    assert data["v(fb)"][-1] == pytest.approx(-t[9])


def test_raw_file_garbled_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop_full.read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\nValues:\n0 0 0\n")
    with pytest.raises(measure.MeasureError):
        loop_full.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(ref)"], [t[:2], t[:2]])
    with pytest.raises(measure.MeasureError):
        loop_full.read_raw(tmp_path / "short.raw")
    # a header that names fewer variables than it counts
    write_raw(tmp_path / "names.raw", ["time", "v(ref)"], [t, t])
    blob = (tmp_path / "names.raw").read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
    (tmp_path / "names.raw").write_bytes(blob)
    with pytest.raises(measure.MeasureError):
        loop_full.read_raw(tmp_path / "names.raw")


def run_of(ref_edges, fb_edges, stop):
    t = np.arange(0, stop, 5e-12)
    return {"time": t, "v(ref)": clock(t, ref_edges), "v(fb)": clock(t, fb_edges)}


def test_reference_edges_only_where_the_run_goes_on():
    ref = 6e-9 + np.arange(6) * 10e-9
    data = run_of(ref, ref - 0.5e-9, 58e-9)
    found, fb = loop_full.reference_edges(data, VDD)
    # the edge at 56 ns has less than half a period after it
    assert found == pytest.approx(ref[:5], abs=1e-12)
    assert fb.size == 6


def test_reference_edges_uneven_fails():
    ref = np.array([6e-9, 16e-9, 31e-9, 41e-9])
    with pytest.raises(measure.MeasureError):
        loop_full.reference_edges(run_of(ref, ref, 60e-9), VDD)
    with pytest.raises(measure.MeasureError):
        loop_full.reference_edges(run_of(ref[:1], ref[:1], 30e-9), VDD)


def test_compare_known_difference():
    ref = 6e-9 + np.arange(8) * 10e-9
    settle_error = 1e-9 * np.exp(-np.arange(8) / 3)
    # the whole loop 30 ps behind at the fourth edge and 10 ps ahead at the last
    full_error = settle_error.copy()
    full_error[3] += 30e-12
    full_error[7] -= 10e-12
    result = loop_full.compare(ref, ref - settle_error, ref + 1e-9, ref + 1e-9 - full_error[:8])
    assert result["max_difference_pct"] == pytest.approx(3.0, abs=1e-6)
    assert result["max_difference_edge"] == 3
    assert result["end_difference_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert result["full"] == pytest.approx(full_error, abs=1e-15)


def test_compare_worst_in_either_order_and_sign():
    ref = 6e-9 + np.arange(6) * 10e-9
    base = np.full(6, 100e-12)
    for worst, other in ((2, 4), (4, 2)):
        full = base.copy()
        full[worst] -= 50e-12
        full[other] += 20e-12
        result = loop_full.compare(ref, ref - base, ref, ref - full)
        assert result["max_difference_edge"] == worst
        assert result["max_difference_pct"] == pytest.approx(-5.0, abs=1e-6)


def test_compare_over_the_edges_both_hold():
    ref = 6e-9 + np.arange(10) * 10e-9
    result = loop_full.compare(ref, ref, ref[:4], ref[:4] - 20e-12)
    assert result["full"].size == 4
    assert result["end_difference_pct"] == pytest.approx(2.0, abs=1e-6)


def test_compare_missing_feedback_fails():
    ref = 6e-9 + np.arange(6) * 10e-9
    with pytest.raises(measure.MeasureError):
        loop_full.compare(ref, ref, ref, np.array([]))
    # a feedback edge half a period away from its reference edge has no partner
    with pytest.raises(measure.MeasureError):
        loop_full.compare(ref, ref, ref, ref[:2] + 6e-9)
    with pytest.raises(measure.MeasureError):
        loop_full.compare(ref[:1], ref[:1], ref, ref)
