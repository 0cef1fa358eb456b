import pytest

import spice


@pytest.mark.parametrize("name, model, vdd, temp, rspread, cspread, process", [
    ("ss_cold", "SS", 0.665, -40, 1.15, 1.10, "ss"),
    ("ff_hot", "FF", 0.665, 125, 0.85, 0.90, "ff"),
    ("tt", "TT", 0.70, 25, 1.0, 1.0, "tt"),
])
def test_crossing_headers(name, model, vdd, temp, rspread, cspread, process):
    header = spice.corner_header(name, wire=2)
    assert f"7nm_{model}.pm" in header
    assert f".temp {temp}\n" in header
    assert f".param vdd={vdd}\n" in header
    assert f".param rspread={rspread}\n" in header
    assert f".param cspread={cspread}\n" in header
    assert ".param wire=2\n" in header
    assert spice.corner_table(name)["process"] == process


def test_crossings_are_not_sign_off_corners():
    assert set(spice.CORNERS) == {"tt", "ss", "ff"}
    # the crossing takes the process corner's passives, at the other end of temperature
    assert spice.CROSSINGS["ss_cold"]["temp"] == spice.CORNERS["ff"]["temp"]
    assert spice.CROSSINGS["ff_hot"]["temp"] == spice.CORNERS["ss"]["temp"]
    assert spice.CROSSINGS["ff_hot"]["vdd"] == spice.CROSSINGS["ss_cold"]["vdd"] == spice.CORNERS["ss"]["vdd"]


def test_corner_from_env_crossing(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("ECPLL_CORNER", "ff_hot")
    monkeypatch.setattr(spice, "cell_netlist", lambda patterns: "")
    corner = spice.corner_from_env("bias")
    assert (corner["vdd"], corner["temp"], corner["process"]) == (0.665, 125, "ff")
    assert spice.process_name(corner) == "ff"
    assert corner["folder"].name == "bias-ff_hot"


def test_process_under_sign_off(monkeypatch, tmp_path):
    (tmp_path / "h").write_text("* ss\n")
    (tmp_path / "n").write_text("")
    for key, value in dict(HEADER=tmp_path / "h", NETLIST=tmp_path / "n", DIR=tmp_path, CORNER="ss",
                           VDD="0.665", TEMP="125").items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    corner = spice.corner_from_env("bias")
    assert spice.process_name(corner) == "ss"
    assert spice.process_name(dict(name="ff")) == "ff"


def test_unknown_corner_fails(monkeypatch):
    with pytest.raises(spice.SimError):
        spice.corner_header("nokit")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("ECPLL_CORNER", "ss_hot")
    with pytest.raises(spice.SimError):
        spice.corner_from_env("bias")
