import numpy as np
import pytest

import measure
import model_blocks as blocks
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
    assert blocks.devices(text, "top", ["xdut"]) == [("n.xdut.xa.n1", 24), ("n.xdut.n2", 16)]
    alters = blocks.mismatch_alters(text, [("top", "xdut")]).splitlines()
    assert alters[0].strip() == f"alter @n.xdut.xa.n1[delvtrand] = {0.025 / np.sqrt(24):.6g} * sgauss(0)"
    with pytest.raises(spice.SimError):
        blocks.devices(text, "missing", ["x"])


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
