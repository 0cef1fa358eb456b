from pathlib import Path

import numpy as np
import pytest

import measure  # noqa: E402
import spice  # noqa: E402
import vwin  # noqa: E402

CELLS = """.subckt cella A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=1 nf=1 m=1
Nn Y A VSS VSS nmos_lvt l=20n nfin=4 nf=1 m=1
.ends
.subckt cellb A Y VDD VSS
Np Y A VDD VDD pmos_lvt l=20n nfin=16 nf=1 m=1
R1 Y VSS {1k*rspread} m=1
.ends
"""

BLOCK = """.subckt vwin VCTRL REF VHI VLO VDD VSS
Xa VCTRL n1 VDD VSS cella   $ first
Xb n1 VHI VDD VSS cellb
Xc n1 VLO VDD VSS cella
Cn1 n1 VSS {0.15f*wire*cspread}
.ends vwin
"""


def step(sweep, at, rising=True):
    y = 0.35 * (1 + np.tanh((sweep - at) / 2e-4))
    return y if rising else 0.7 - y


def test_threshold_rising_and_falling():
    sweep = np.linspace(0.15, 0.55, 801)
    assert vwin.threshold(sweep, step(sweep, 0.4213), 0.35, "rise") == pytest.approx(0.4213, abs=2e-4)
    assert vwin.threshold(sweep, step(sweep, 0.2791, False), 0.35, "fall") == pytest.approx(0.2791, abs=2e-4)


def test_threshold_wrong_edge_or_two_crossings_fail():
    sweep = np.linspace(0.15, 0.55, 801)
    with pytest.raises(measure.MeasureError):
        vwin.threshold(sweep, step(sweep, 0.42), 0.35, "fall")
    twice = step(sweep, 0.30) - step(sweep, 0.35) + step(sweep, 0.45)
    with pytest.raises(measure.MeasureError):
        vwin.threshold(sweep, twice, 0.35, "rise")
    garbled = step(sweep, 0.42)
    garbled[100] = np.nan
    with pytest.raises(measure.MeasureError):
        vwin.threshold(sweep, garbled, 0.35, "rise")


def test_staircase_levels_at_edges():
    low, high = 0.27, 0.43
    pwl, levels = vwin.staircase(low, high)
    values = np.array(pwl.split(), dtype=float)
    times, volts = values[0::2], values[1::2]
    edges = vwin.FIRST_EDGE + np.arange(levels.size) * vwin.PERIOD
    assert np.allclose(np.interp(edges, times, volts), levels)
    assert levels[3] == pytest.approx(low + 4e-3)
    assert levels[6] == pytest.approx(low - 4e-3)
    assert levels[9] == pytest.approx(high - 4e-3)
    assert levels[12] == pytest.approx(high + 4e-3)


def test_expected_decisions_by_side():
    hi, lo = vwin.expected(np.array([0.25, 0.35, 0.45, 0.281, 0.419]), 0.28, 0.42)
    assert list(hi) == [0, 0, 1, 0, 0]
    assert list(lo) == [1, 0, 0, 0, 0]


def test_first_edges_of_each_level():
    mask = vwin.first_edges(15)
    assert list(np.nonzero(mask)[0]) == [3, 6, 9, 12]


def test_charge_of_a_known_pulse():
    t = np.linspace(0, 10e-9, 10001)
    current = np.where((t > 2e-9) & (t < 3e-9), 1e-6, 0.0) - np.where((t > 6e-9) & (t < 8e-9), 0.25e-6, 0.0)
    assert vwin.charge(t, current, 0, 5e-9) == pytest.approx(1e-15, rel=1e-2)
    assert vwin.charge(t, current, 5e-9, 10e-9) == pytest.approx(-0.5e-15, rel=1e-2)
    assert vwin.charge(t, current, 0, 10e-9) == pytest.approx(0.5e-15, rel=2e-2)


def test_mismatch_copy_scales_with_fins_and_seed():
    cells = vwin.subckts(CELLS)
    text, count = vwin.mismatch_block(BLOCK, cells, 11)
    assert count == 5
    assert ".subckt vwin_s11 VCTRL REF VHI VLO VDD VSS" in text
    assert "Xa VCTRL n1 VDD VSS cella_xa_s11" in text
    assert "Cn1 n1 VSS" in text
    offsets = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert len(offsets) == 5
    again, _ = vwin.mismatch_block(BLOCK, cells, 11)
    other, _ = vwin.mismatch_block(BLOCK, cells, 12)
    assert again == text and other != text
    rng = np.random.default_rng(11)
    draws = rng.standard_normal(5)
    assert offsets[0] == pytest.approx(draws[0] * 25e-3, rel=1e-5)
    assert offsets[1] == pytest.approx(draws[1] * 25e-3 / 2, rel=1e-5)
    assert offsets[2] == pytest.approx(draws[2] * 25e-3 / 4, rel=1e-5)


def test_mismatch_copy_missing_cell_fails():
    with pytest.raises(spice.SimError):
        vwin.mismatch_block(BLOCK.replace("cellb", "nocell"), vwin.subckts(CELLS), 1)
    with pytest.raises(spice.SimError):
        vwin.mismatch_block("* empty\n", vwin.subckts(CELLS), 1)


def fake_simulator(monkeypatch, stops):
    """run_dc with ngspice replaced: each sweep crosses at 0.42 V (VHI) and 0.28 V (VLO), and the
    run folder named in stops stops that many times first, after 7 CPU-s each."""
    decks = []

    def run(deck, folder, corner):
        folder = Path(folder)
        decks.append((folder.name, deck))
        if sum(name == folder.name for name, _ in decks) <= stops.get(folder.name, 0):
            error = spice.SimError("timestep too small")
            error.cpu = 7.0
            raise error
        folder.mkdir(parents=True, exist_ok=True)
        sweep = np.linspace(0.15, 0.55, 801)
        np.savetxt(folder / "vwin_dc.txt",
                   np.column_stack([sweep, step(sweep, 0.42), sweep, step(sweep, 0.28, False)]))
        return "", 2.0

    monkeypatch.setattr(vwin.spice, "run", run)
    monkeypatch.setattr(vwin, "mismatch_block", lambda block, cells, seed: ("", 12))
    monkeypatch.setattr(vwin, "SEEDS", [1, 2])
    return decks


def test_sweeps_shunted_without_long_limits_first(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, {})
    lows, highs, count, cpu = vwin.run_dc(dict(netlist="", vdd=0.7), tmp_path)
    assert lows == pytest.approx([0.28] * 3, abs=2e-4)
    assert highs == pytest.approx([0.42] * 3, abs=2e-4)
    assert count == 12
    assert cpu == pytest.approx(6.0)
    assert [name for name, _ in decks] == ["nominal", "seed1", "seed2"]
    for _, deck in decks:
        assert ".options rshunt=1e10\n" in deck and "itl" not in deck


def test_stopped_sweep_retried_with_limits_and_its_cpu_counted(monkeypatch, tmp_path):
    decks = fake_simulator(monkeypatch, {"seed1": 2})
    lows, highs, _, cpu = vwin.run_dc(dict(netlist="", vdd=0.7), tmp_path)
    assert [name for name, _ in decks] == ["nominal", "seed1", "seed1", "seed1", "seed2"]
    assert "itl2=1000" not in decks[1][1]
    assert "itl2=1000" in decks[2][1] and "itl2=1000" in decks[3][1]
    assert "0.2m" in decks[3][1]
    assert cpu == pytest.approx(3 * 2.0 + 2 * 7.0)
    assert lows[2] == pytest.approx(0.28, abs=2e-4)


def test_sweep_stopping_at_every_try_fails(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, {"seed2": len(vwin.DC_TRIES)})
    with pytest.raises(spice.SimError):
        vwin.run_dc(dict(netlist="", vdd=0.7), tmp_path)


def test_garbled_sweep_output_fails(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, {})
    real_read = measure.read_wrdata

    def garbled(path, names):
        Path(path).write_text("0.15 0.1 0.15\nnot a number\n")
        return real_read(path, names)

    monkeypatch.setattr(vwin.measure, "read_wrdata", garbled)
    with pytest.raises(measure.MeasureError):
        vwin.run_dc(dict(netlist="", vdd=0.7), tmp_path)


def test_pool_keeps_seed_order_and_gives_nominal_first(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    decks = fake_simulator(monkeypatch, {"seed1": 1})
    seen = []

    def after_nominal(low, high):
        seen.append((low, high, [name for name, _ in decks]))

    with ThreadPoolExecutor(max_workers=3) as pool:
        lows, highs, count, cpu = vwin.run_dc(dict(netlist="", vdd=0.7), tmp_path, pool, after_nominal)
    assert len(seen) == 1 and seen[0][2] == ["nominal"]
    assert seen[0][0] == pytest.approx(0.28, abs=2e-4) and seen[0][1] == pytest.approx(0.42, abs=2e-4)
    assert len(lows) == 3 and lows == pytest.approx([0.28] * 3, abs=2e-4)
    assert count == 12
    assert cpu == pytest.approx(3 * 2.0 + 7.0)
