#!/usr/bin/env python3
"""Whole transistor loop after the 1 ns phase step, against the settling run, outside CI.

  python3 benches/loop/loop_full.py            block runs, settling run, whole loop, comparison
  python3 benches/loop/loop_full.py --report   comparison over what the raw file holds so far
  python3 benches/loop/loop_full.py --stop 20   a short trial of the decks (ns), in its own folder
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

STOP = 0.6e-6
SAVED = ["v(ref)", "v(fb)", "v(vctrl)"]
JOBS = 3


def read_raw(path):
    """Vectors of a binary ngspice raw file, as far as it was written."""
    try:
        blob = Path(path).read_bytes()
    except OSError as exc:
        raise measure.MeasureError(f"cannot read {path}: {exc}") from exc
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path} has no binary section")
    header = blob[:marker].decode(errors="replace")
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    if not count or "Variables:\n" not in header:
        raise measure.MeasureError(f"{path} has no variable list")
    count = int(count.group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:\n")[-1], re.M)
    if len(names) != count or count < 2 or names[0].lower() != "time":
        raise measure.MeasureError(f"{path}: {len(names)} names for {count} variables, time first")
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64, count=(len(blob) - marker - 8) // 8)
    points = data.size // count
    if points < 3:
        raise measure.MeasureError(f"{path} holds {points} points")
    data = data[:points * count].reshape(points, count)
    return {name.lower(): data[:, k].copy() for k, name in enumerate(names)}


def reference_edges(data, vdd):
    """REF and FB rising edges of a run, the REF edges only where the run goes on for at least
    half a period after them, so that a late FB edge is in the run."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    ref = ref[ref <= t[-1] - loop.REF_PERIOD / 2]
    if ref.size < 2:
        raise measure.MeasureError(f"{ref.size} whole REF cycles in the run")
    spacing = np.diff(ref)
    if np.any(np.abs(spacing - loop.REF_PERIOD) > 0.01 * loop.REF_PERIOD):
        raise measure.MeasureError("REF edges are not every reference period")
    return ref, fb


def compare(settle_ref, settle_fb, full_ref, full_fb, step=loop.STEP):
    """Detector error (REF less FB) of both runs at each REF edge, edge by edge from the first.

    Returns the errors of each run over the edges that both hold, the largest difference in
    percent of the step, and the difference at the last of those edges."""
    settle = measure.detector_errors(settle_ref, settle_fb)
    full = measure.detector_errors(full_ref, full_fb)
    edges = min(settle.size, full.size)
    if edges < 2:
        raise measure.MeasureError(f"{edges} REF edges in both runs")
    settle, full = settle[:edges], full[:edges]
    difference = (full - settle) / step * 100
    worst = int(np.argmax(np.abs(difference)))
    return dict(settle=settle, full=full, max_difference_pct=float(difference[worst]),
                max_difference_edge=worst, end_difference_pct=float(difference[-1]))


def process_cpu(pid):
    """CPU seconds of a running process, or None once it has gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def full_run_state(run):
    """Whether the whole-loop ngspice run has ended, its exit code and CPU seconds."""
    state = json.loads((run / "state.json").read_text()) if (run / "state.json").exists() else {}
    if "exit" in state:
        return dict(ended=True, code=state["exit"], cpu=state["cpu"])
    pid = (run / "ngspice.pid").read_text().strip() if (run / "ngspice.pid").exists() else None
    cpu = process_cpu(pid) if pid else None
    if cpu is None:
        raise measure.MeasureError(f"the run in {run} has neither ended nor a live process")
    return dict(ended=False, code=None, cpu=cpu)


def judge(folder, corner, cpu_before, stop):
    """Figures of the comparison. True when both runs reached their ends."""
    vdd = corner["vdd"]
    run = folder / "run"
    settle = measure.read_wrdata(folder / "settle" / "settle.txt", ["v(ref)", "v(fb)", "vctrl", "perr"])
    full = read_raw(run / "full.raw")
    state = full_run_state(run)
    log = (run / "ngspice.log").read_text(errors="replace") if (run / "ngspice.log").exists() else ""
    failed = [line for line in log.splitlines() if any(f in line for f in spice.FAILED)]

    settle_ref, settle_fb = reference_edges(settle, vdd)
    full_ref, full_fb = reference_edges(full, vdd)
    result = compare(settle_ref, settle_fb, full_ref, full_fb)
    reached = float(full["time"][-1])
    finished = state["ended"] and state["code"] == 0 and not failed and reached >= stop * (1 - 1e-6)

    figures = dict(finished=int(finished), reached_ns=reached * 1e9, edges_compared=result["full"].size,
                   max_difference_pct=result["max_difference_pct"],
                   max_difference_at_ns=(full_ref[result["max_difference_edge"]] - full_ref[0]) * 1e9,
                   end_error_full_ps=result["full"][-1] * 1e12,
                   end_error_settle_ps=result["settle"][-1] * 1e12,
                   end_difference_pct=result["end_difference_pct"],
                   end_at_ns=(full_ref[result["full"].size - 1] - full_ref[0]) * 1e9,
                   cpu_full_s=state["cpu"], cpu_s=cpu_before + state["cpu"])
    for line in measure.figure_lines(figures, ".6g"):
        print(line)

    table = np.column_stack((full_ref[:result["full"].size] - full_ref[0], result["full"], result["settle"]))
    np.savetxt(folder / "phase_error.txt", table,
               header="time from the first REF edge (s), REF less FB whole loop (s), settling run (s)")
    if failed:
        print(f"whole-loop run stopped: {failed[-1]}", file=sys.stderr)
    elif not finished:
        print(f"whole-loop run at {reached * 1e9:.1f} of {stop * 1e9:.0f} ns, "
              f"{'ended' if state['ended'] else 'still running'}", file=sys.stderr)
    return finished


def full_deck(corner, preset, stop):
    cycles = int(round(stop / loop.REF_PERIOD))
    values = loop.ten_values(preset["band"], preset["icp"], preset["vlock"], preset["first_edge"],
                             False, corner["vdd"], corner["name"])
    values["REF_PWL"] = loop.ref_pwl(preset["first_edge"] + loop.STEP, cycles)
    values["TSTOP"] = f"{stop:.4e}"
    deck = spice.fill((loop.BENCH / "loop_ten.sp").read_text(), values)

    # The raw file is written as the run goes, which a control block's wrdata is not, so the
    # analysis goes in the netlist and --report can read a run that is still going.
    deck, found = re.subn(r"\.control.*?\.endc\n", "", deck, flags=re.S)
    if found != 1:
        raise spice.SimError("the ten-cycle deck has no single control block")
    step = loop.TEN_STEP.get(corner["name"], "2p")
    return deck.replace(".end\n", f".save {' '.join(SAVED)}\n.tran 1p {stop:.4e} 0 {step}\n.end\n")


def settle_job(args):
    corner, folder, preset, stop = args
    # the settling run goes one period past the whole loop, which is all the comparison reads
    values = loop.settle_values(preset["coeff"], preset["vlock"], preset["icp"], corner["name"])
    values["TSTOP"] = f"{stop + loop.REF_PERIOD:.4e}"
    _, cpu = loop.run_deck("loop_settle.sp", values, folder / "settle", corner, loop.SETTLE_FALLBACK)
    return cpu


def simulate(corner, folder, stop):
    """Block runs and pre-run, the settling run beside the pre-run, then the whole loop.
    Returns the CPU seconds before the whole loop."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = max(1, int(os.environ.get("ECPLL_JOBS", JOBS)))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        preset = loop.band_preset(corner, folder, pool)
        cpu = dict(preset["cpu"])
        settle = pool.submit(settle_job, (corner, folder, preset, stop))
        pre = pool.submit(loop.prerun, (corner, folder / "prerun", preset["band"], preset["vlock"]))
        preset["first_edge"], cpu["prerun"] = pre.result()
        cpu["settle"] = settle.result()
    (folder / "preset.json").write_text(json.dumps(dict(
        band=preset["band"], icp=preset["icp"], vlock=preset["vlock"], kvco=preset["kvco"],
        first_edge=preset["first_edge"], coeff=[float(c) for c in preset["coeff"]], cpu=cpu), indent=1))

    run = spice.prepare(full_deck(corner, preset, stop), folder / "run", corner)
    loop.progress(f"{corner['name']} whole loop started, {stop * 1e9:.0f} ns")
    with open(run / "ngspice.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "-r", "full.raw", "deck.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        (run / "ngspice.pid").write_text(f"{proc.pid}\n")
        _, status, usage = os.wait4(proc.pid, 0)
    state = dict(exit=os.waitstatus_to_exitcode(status), cpu=usage.ru_utime + usage.ru_stime)
    (run / "state.json").write_text(json.dumps(state))
    loop.progress(f"{corner['name']} whole loop ended, exit {state['exit']}, {state['cpu']:.0f} CPU-s")
    return sum(cpu.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--stop", type=float, help="simulated time in ns, for a trial")
    args = parser.parse_args()

    corner = spice.corner_from_env("loop_full")
    stop = STOP if args.stop is None else args.stop * 1e-9
    name = corner["name"] if args.stop is None else f"{corner['name']}-trial"
    folder = spice.ROOT / "build" / "loop_full" / name
    if args.report:
        cpu_before = sum(json.loads((folder / "preset.json").read_text())["cpu"].values())
    else:
        cpu_before = simulate(corner, folder, stop)
    return 0 if judge(folder, corner, cpu_before, stop) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"whole-loop comparison failed: {exc}", file=sys.stderr)
        sys.exit(1)
