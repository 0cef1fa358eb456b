from pathlib import Path

import numpy as np
import pytest

import measure
import ring
import spice


def sweep(codes, n_current, p_current):
    return {"time": np.asarray(codes, dtype=float), "in": -np.asarray(n_current), "ip": np.asarray(p_current)}


def test_sweep_currents_geometric_mean():
    codes = np.arange(256)
    current = ring.sweep_currents(sweep(codes, 4e-3 * np.ones(256), 9e-3 * np.ones(256)))
    assert current == pytest.approx(6e-3 * np.ones(256))


def test_sweep_missing_or_repeated_code_fails():
    codes = np.arange(256)
    with pytest.raises(measure.MeasureError):
        ring.sweep_currents(sweep(codes[:200], np.ones(200), np.ones(200)))
    with pytest.raises(measure.MeasureError):
        ring.sweep_currents(sweep(np.r_[codes[:128], 127, codes[129:]], np.ones(256), np.ones(256)))


def fake_sweeps(monkeypatch, stops):
    """dac_sweep with ngspice replaced: the first `stops` runs stop, the others write a sweep
    whose current rises by 0.2 % a code."""
    decks = []

    def run(deck, folder, corner):
        decks.append(deck)
        if len(decks) <= stops:
            error = spice.SimError("no convergence in the DC sweep")
            error.cpu = 3.0
            raise error
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        codes = np.arange(256)
        current = 4e-3 * 1.002 ** codes
        np.savetxt(folder / "ring_ctr.txt", np.column_stack([codes, -current, codes, current]))
        return "", 5.0

    monkeypatch.setattr(ring.spice, "run", run)
    return decks


def test_dac_sweep_short_limit_first(monkeypatch, tmp_path):
    decks = fake_sweeps(monkeypatch, 0)
    current = ring.dac_sweep((dict(name="tt"), tmp_path / "dac"))
    assert len(decks) == 1 and "itl2=50\n" in decks[0]
    assert current[1] / current[0] == pytest.approx(1.002)


def test_dac_sweep_stopped_runs_again_with_long_limit(monkeypatch, tmp_path):
    decks = fake_sweeps(monkeypatch, 1)
    current = ring.dac_sweep((dict(name="tt"), tmp_path / "dac"))
    assert ["itl2=50\n" in decks[0], "itl2=1000\n" in decks[1]] == [True, True]
    assert current.size == 256


def test_dac_sweep_stopping_every_time_fails(monkeypatch, tmp_path):
    fake_sweeps(monkeypatch, len(ring.DAC_ITL2))
    assert ring.dac_sweep((dict(name="tt"), tmp_path / "dac")).startswith("CTR sweep failed")
