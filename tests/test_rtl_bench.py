import sys
from pathlib import Path

import pytest

import rtl

CASES = Path(__file__).parent / "cases"


def known():
    return (CASES / "rtl_bench_ok.log").read_text()


def test_known_output():
    assert rtl.bench_figures(known()) == {"failures": 2, "cases": 4, "listed_misses": 1}


def test_zero_failures():
    text = known().replace("  FAIL", "  note").replace("failures = 2", "failures = 0")
    assert rtl.bench_figures(text)["failures"] == 0


@pytest.mark.parametrize("line", ["failures = 2\n", "cases = 4\n", "listed_misses = 1\n"])
def test_missing_line_fails(line):
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace(line, ""))


@pytest.mark.parametrize("garbled", ["failures = two", "failures = -2", "failures = 2.0",
                                     "failures = 2 3", "failures ="])
def test_garbled_line_fails(garbled):
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("failures = 2", garbled))


def test_repeated_line_fails():
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known() + "failures = 0\n")


def test_summary_must_match_the_fail_lines():
    # a summary of fewer failures than FAIL lines, and of more
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("failures = 2", "failures = 1"))
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("failures = 2", "failures = 3"))


def test_summary_must_match_the_cases():
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("cases = 4", "cases = 5"))
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("cases = 4", "cases = 3"))


def test_listed_misses_must_match_the_miss_lines():
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("listed_misses = 1", "listed_misses = 0"))
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures(known().replace("listed_misses = 1", "listed_misses = 2"))


def test_a_miss_is_not_a_failure():
    text = known().replace("  FAIL", "  note").replace("failures = 2", "failures = 0")
    assert rtl.bench_figures(text) == {"failures": 0, "cases": 4, "listed_misses": 1}


def test_empty_output_fails():
    with pytest.raises(rtl.BenchError):
        rtl.bench_figures("")


def test_reset_figures():
    text = "reset_checks = 3\nreset_unknowns = 2\n"
    assert rtl.reset_figures(text) == {"reset_checks": 3, "reset_unknowns": 2}
    with pytest.raises(rtl.BenchError):
        rtl.reset_figures("reset_checks = 3\n")
    with pytest.raises(rtl.BenchError):
        rtl.reset_figures("reset_checks = 0\nreset_unknowns = 0\n")
    with pytest.raises(rtl.BenchError):
        rtl.reset_figures("reset_checks = 3\nreset_unknowns = X\n")


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(rtl.shutil, "which", lambda tool: None)
    with pytest.raises(rtl.BenchError, match="not found"):
        rtl.main()


def test_failed_tool_run_fails(tmp_path):
    with pytest.raises(rtl.BenchError, match="exited with 3"):
        rtl.run([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, "tool.log")
    assert rtl.run([sys.executable, "-c", "print('ok')"], tmp_path, "tool.log").strip() == "ok"


SLIPS = """case ref_missing_edge
slip_missing_high_pct = 0.94
slip_missing_low_pct = -5.54
case ref_extra_edge
slip_extra_high_pct = 3.60
slip_extra_low_pct = -0.74
"""


def test_slip_figures():
    assert rtl.slip_figures(SLIPS) == {"slip_missing_high_pct": 0.94, "slip_missing_low_pct": -5.54,
                                       "slip_extra_high_pct": 3.60, "slip_extra_low_pct": -0.74}


@pytest.mark.parametrize("broken", [SLIPS.replace("slip_extra_low_pct = -0.74\n", ""),
                                    SLIPS + "slip_extra_low_pct = -0.74\n",
                                    SLIPS.replace("-5.54", "nan"),
                                    SLIPS.replace("-5.54", "-5.54 %"),
                                    SLIPS.replace("3.60", "")])
def test_slip_figures_missing_or_garbled_fail(broken):
    with pytest.raises(rtl.BenchError):
        rtl.slip_figures(broken)
