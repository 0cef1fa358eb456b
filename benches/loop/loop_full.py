#!/usr/bin/env python3
"""Whole transistor loop settling at one corner, outside CI.

Every analog block is on transistors, started from the band, pump code and VCTRL that
the loop bench's block runs give, with the reference 1 ns late. ngspice streams its
raw file, so a run that is stopped early still shows how far it got:
  python3 benches/loop/loop_full.py            run, then judge
  python3 benches/loop/loop_full.py --report   judge what the raw file holds so far
"""

import argparse
import re
import resource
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

STOP = 4e-6
SAVED = ["v(ref)", "v(fb)", "v(vctrl)"]


def read_raw(path):
    """Points of a binary ngspice raw file, as far as it was written."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError(f"{path} has no binary section yet")
    header = blob[:marker].decode(errors="replace")
    count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:count]
    data = np.frombuffer(blob[marker + 8:], dtype=np.float64)
    points = data.size // count
    data = data[:points * count].reshape(points, count)
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def judge(raw_path, vdd):
    data = read_raw(raw_path)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    reached = float(t[-1])
    print(f"reached_us = {reached * 1e6:.4g}")
    if ref.size > 21:
        locked, worst = measure.lock_decision(ref, fb)
        print(f"worst_error_last20_ps = {worst * 1e12:.4g}")
        print(f"locked = {int(locked)}")
    errors = measure.phase_errors(ref[1:-1], fb)
    np.savetxt(Path(raw_path).with_name("phase_error.txt"), np.column_stack((ref[1:-1], errors)),
               header="reference edge (s), feedback minus reference (s)")
    return reached


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", action="store_true")
    args = parser.parse_args()

    corner = spice.corner_from_env("loop_full")
    folder = spice.ROOT / "build" / "loop_full" / corner["name"]
    raw = folder / "run" / "full.raw"
    if args.report:
        judge(raw, corner["vdd"])
        return 0

    folder.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=3) as pool:
        preset = loop.preset_from_block_runs(corner, folder, pool)

    cycles = int(STOP / loop.REF_PERIOD)
    values = loop.ten_values(preset["band"], preset["icp"], preset["vlock"], preset["first_edge"],
                             False, corner["vdd"], corner["name"])
    values["REF_PWL"] = loop.ref_pwl(preset["first_edge"] + loop.STEP, cycles)
    values["TSTOP"] = f"{STOP:.4e}"
    deck = spice.fill((loop.BENCH / "loop_ten.sp").read_text(), values)
    deck = re.sub(r"\.control.*?\.endc\n", "", deck, flags=re.S)
    step = loop.TEN_STEP.get(corner["name"], "2p")
    deck = deck.replace(".end\n", f".save {' '.join(SAVED)}\n.tran 1p {STOP:.4e} 0 {step}\n.end\n")

    run = spice.prepare(deck, folder / "run", corner)
    started = time.time()
    with open(run / "ngspice.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "-r", "full.raw", "deck.sp"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_exit = {code}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    reached = judge(raw, corner["vdd"])
    return 0 if code == 0 and reached >= STOP * 0.999 else 1


if __name__ == "__main__":
    sys.exit(main())
