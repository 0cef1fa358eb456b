#!/usr/bin/env python3
"""Logic bench: the self-checking testbench around the real-number models, and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

RTL = ["rtl/ecpll_band_counter.sv", "rtl/ecpll_div_release.sv", "rtl/ecpll_ref_loss.sv",
       "rtl/ecpll_regs.sv", "rtl/ecpll_sequencer.sv", "rtl/ecpll_trim.sv",
       "rtl/ecpll_centring.sv", "rtl/ecpll_reset_sync.sv", "rtl/ecpll_logic.sv"]
MODELS = ["rnm/ecpll_corners.sv", "rnm/ecpll_ring_rnm.sv", "rnm/ecpll_pump_filter_rnm.sv",
          "rnm/ecpll_pfd_rnm.sv", "rnm/ecpll_divider_rnm.sv", "rnm/ecpll_vwin_rnm.sv",
          "rnm/ecpll_duty_rnm.sv"]
BENCH = MODELS + RTL + ["tb/ecpll_tb.sv"]
RESET = RTL + ["tb/ecpll_reset_tb.sv"]

# the whole bench takes about 30 s of CPU, so this only stops a hung run
RUN_LIMIT_S = 280


class BenchError(RuntimeError):
    pass


def summary(text, names):
    """The integer figures printed once each as 'name = N'; anything else fails."""
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"summary line '{name} = N' missing")
        if len(lines) > 1:
            raise BenchError(f"summary line '{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"summary line garbled: {lines[0]!r}")
        figures[name] = int(match.group(1))
    return figures


def bench_figures(text):
    """Failures and cases of the testbench, checked against its own case and FAIL lines."""
    figures = summary(text, ["failures", "cases", "listed_misses"])
    started = len(re.findall(r"^case \S+", text, flags=re.M))
    failed = len(re.findall(r"^\s+FAIL ", text, flags=re.M))
    missed = len(re.findall(r"^\s+MISS ", text, flags=re.M))
    if started != figures["cases"]:
        raise BenchError(f"{started} cases started but the summary says {figures['cases']}")
    if failed != figures["failures"]:
        raise BenchError(f"{failed} FAIL lines but the summary says {figures['failures']}")
    if missed != figures["listed_misses"]:
        raise BenchError(f"{missed} MISS lines but the summary says {figures['listed_misses']}")
    if figures["cases"] == 0:
        raise BenchError("no case ran")
    return figures


SLIP_FIGURES = ["slip_missing_high_pct", "slip_missing_low_pct", "slip_extra_high_pct",
                "slip_extra_low_pct"]


def slip_figures(text):
    """The ring's excursion in the two cycle-slip cases, in % of the target, printed once each."""
    figures = {}
    for name in SLIP_FIGURES:
        lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line)]
        if len(lines) != 1:
            raise BenchError(f"'{name} = x' printed {len(lines)} times, once expected")
        match = re.fullmatch(rf"{name}\s*=\s*(-?\d+\.\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"figure line garbled: {lines[0]!r}")
        figures[name] = float(match.group(1))
    return figures


def reset_figures(text):
    figures = summary(text, ["reset_checks", "reset_unknowns"])
    if figures["reset_checks"] == 0:
        raise BenchError("the reset test made no check")
    return figures


def run(command, folder, log_name):
    """Run one tool in the work folder; returns (output, CPU seconds)."""
    with open(folder / log_name, "w") as log:
        proc = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
        try:
            proc.wait(timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            proc.kill()
            proc.wait()
            raise BenchError(f"{command[0]} ran over {RUN_LIMIT_S} s in {folder}")
    text = (folder / log_name).read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise BenchError(f"{' '.join(command[:2])} exited with {proc.returncode}:\n{tail}")
    return text


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build" / "runs" / "rtl"


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    folder = work_folder()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("tb.vvp", "reset.vvp", "tb.log", "reset.log"):
        (folder / stale).unlink(missing_ok=True)

    start = os.times()
    run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp")] + [str(ROOT / f) for f in BENCH],
        folder, "tb_compile.log")
    run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp")] + [str(ROOT / f) for f in RESET],
        folder, "reset_compile.log")
    bench_log = run(["vvp", "-n", "tb.vvp"], folder, "tb.log")
    bench = bench_figures(bench_log)
    slips = slip_figures(bench_log)
    reset = reset_figures(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"))
    end = os.times()
    cpu = (end.children_user - start.children_user) + (end.children_system - start.children_system)

    print(f"failures = {bench['failures']}")
    print(f"cases = {bench['cases']}")
    print(f"listed_misses = {bench['listed_misses']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    for name, value in slips.items():
        print(f"{name} = {value:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"rtl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
