import numpy as np
import pytest

import passives_crossing as crossing
import measure
import pll

KVCO_PER_V = {"2g7": (0.50, 0.42), "3g6": (0.52, 0.43), "4g5": (0.55, 0.44)}
TARGETS = {"2g7": (3, 300e6), "3g6": (4, 400e6), "4g5": (5, 500e6)}


def bench_log(path, rspread=1.0, cspread=1.0, icp=(31e-6, 29e-6), sigma=4.0, gains=None):
    """A model bench log whose gains are those of its own figures."""
    lines = ["reset_pulse_ps = 76.0"]
    for name, (ratio, target) in TARGETS.items():
        lines += [f"icp_sigma_n{ratio}_pct = {sigma}", f"step_{name}_pct = 3.5"]
        found = []
        for tag, k, i in zip(("028", "042"), KVCO_PER_V[name], icp):
            lines += [f"icp_n{ratio}_{tag}_ua = {i * 1e6}", f"kvco_per_v_{name}_{tag} = {k}"]
            for factor in (1 - 3 * sigma / 100, 1 + 3 * sigma / 100):
                found.append(pll.Loop(i * factor, k * target, ratio, rspread, cspread).gain_vs_nominal)
        low, high = (gains or {}).get(ratio, (min(found), max(found)))
        lines += [f"gain_n{ratio}_min = {low:.6g}", f"gain_n{ratio}_max = {high:.6g}"]
    lines.append("cpu_s = 1")
    path.write_text("model bench\n" + "\n".join(lines) + "\n")
    return path


def test_cases_of_a_bench_log(tmp_path):
    cases = crossing.bench_cases(crossing.read_figures(bench_log(tmp_path / "ss.log", 1.15, 1.10)), "ss")
    assert len(cases) == 12
    low = min(cases, key=lambda c: c["loop"].gain_vs_nominal)
    # lowest gain: Icp at -3 sigma (0.88) and the lower Kvco/f of the window
    assert low["factor"] == pytest.approx(0.88)
    assert low["level"] == 0.42
    assert low["loop"].rspread == 1.15
    assert low["overlap"] == pytest.approx(76e-12)


def test_a_log_whose_gain_does_not_rebuild_fails(tmp_path):
    # the printed gain of N = 4 a tenth off, as if the levels or the spread were swapped
    path = bench_log(tmp_path / "tt.log", gains={4: (0.5, 1.2)})
    with pytest.raises(measure.MeasureError):
        crossing.bench_cases(crossing.read_figures(path), "tt")


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        crossing.read_figures(tmp_path / "missing.log")
    path = bench_log(tmp_path / "tt.log")
    path.write_text(path.read_text().replace("step_3g6_pct = 3.5\n", ""))
    with pytest.raises(measure.MeasureError):
        crossing.bench_cases(crossing.read_figures(path), "tt")
    path.write_text(path.read_text().replace("reset_pulse_ps = 76.0", "reset_pulse_ps = nan"))
    with pytest.raises(measure.MeasureError):
        crossing.bench_cases(crossing.read_figures(path), "tt")
    (tmp_path / "text.log").write_text("model bench failed: no ring\n")
    with pytest.raises(measure.MeasureError):
        crossing.read_figures(tmp_path / "text.log")
    with pytest.raises(Exception):
        crossing.bench_cases(crossing.read_figures(bench_log(tmp_path / "x.log")), "nokit")


def test_passives_move_rc_but_hold_the_gain():
    loop = pll.Loop(40e-6, 150e6, 4, 1.15, 1.10)
    moved = crossing.with_passives(loop, 0.85, 0.90)
    assert moved.gain == pytest.approx(loop.gain)
    assert moved.r * moved.c1 == pytest.approx(loop.r * loop.c1 * 0.85 * 0.90 / (1.15 * 1.10))


def test_fast_passives_peak_most_and_slow_ones_narrow_the_loop():
    case = dict(loop=pll.Loop(40e-6 * 0.8, 150e6, 4), step_pct=3.5, overlap=76e-12)
    rows = {(r["rspread"], r["cspread"]): r for r in crossing.crossing_figures(case)}
    assert len(rows) == 4
    fast, slow = rows[(0.85, 0.90)], rows[(1.15, 1.10)]
    assert fast["peaking_db"] > slow["peaking_db"]
    assert all(r["gain"] == pytest.approx(0.8) for r in rows.values())
    assert np.isfinite(fast["lock_us"]) and fast["lock_us"] > 0


def test_extremes_in_either_order():
    a = dict(loop=pll.Loop(30e-6, 150e6, 4))
    b = dict(loop=pll.Loop(50e-6, 150e6, 4))
    assert crossing.extremes([a, b]) == (a, b)
    assert crossing.extremes([b, a]) == (a, b)
    with pytest.raises(measure.MeasureError):
        crossing.extremes([])


def test_main_prints_the_worst_of_both_ends(tmp_path, capsys):
    runs = [f"ss={bench_log(tmp_path / 'ss.log', 1.15, 1.10, icp=(27e-6, 25e-6))}",
            f"ff={bench_log(tmp_path / 'ff.log', 0.85, 0.90, icp=(36e-6, 34e-6))}"]
    assert crossing.main(runs) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(out["gain_min"]) < float(out["gain_max"])
    assert float(out["bw_min_mhz"]) <= float(out["low_r115_c110_bw_mhz"])
    assert crossing.main(["ss"]) == 1
