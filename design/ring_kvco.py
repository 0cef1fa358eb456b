#!/usr/bin/env python3
"""Kvco/f of chosen bands at a corner or at a crossing of the specification's ranges, from the
ring bench's own deck and levels (a design run, outside sign-off)."""

import argparse
import multiprocessing
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "ring"))
import bands  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

# crossings: the corner's process and passives at the other end of temperature or supply
CROSSINGS = {
    "ss_cold": ("ss", dict(temp=-40)),
    "ff_hot_low": ("ff", dict(temp=125, vdd=0.665)),
}
PLAN = dict(ring.KVCO_PLAN, levels=(bands.VLOW,) + ring.KVCO_PLAN["levels"] + (bands.VHIGH,))
LEVELS = PLAN["levels"]


def corner_for(name):
    base, changes = CROSSINGS.get(name, (name, {}))
    if base not in spice.CORNERS:
        raise SystemExit(f"unknown corner or crossing '{name}'")
    values = dict(spice.CORNERS[base], **changes)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = (f"* {name}\n.include {pdk}/asap7/models/ngspice/7nm_{values['model']}.pm\n"
              f".temp {values['temp']}\n.param vdd={values['vdd']}\n.param rspread={values['rspread']}\n"
              f".param cspread={values['cspread']}\n.param wire=1\n")
    # the expected-frequency table and the step limit follow the process corner
    return dict(name=base, vdd=values["vdd"], temp=values["temp"], header=header,
                netlist=spice.cell_netlist(["ring_*", "divider_ckin"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="tt, ss, ff, " + ", ".join(CROSSINGS))
    parser.add_argument("codes", type=int, nargs="+")
    parser.add_argument("--ctr", type=int, default=ring.CTR_MID, help="centring code held in the runs")
    args = parser.parse_args()
    if not 0 <= args.ctr <= 255:
        parser.error(f"--ctr takes a code from 0 to 255, not {args.ctr}")
    os.nice(5)
    corner = corner_for(args.corner)
    work = spice.ROOT / "build" / "runs" / f"ring_kvco-{args.corner}-ctr{args.ctr}"
    plan = dict(PLAN, ctr=args.ctr)
    jobs = [(code, plan, corner, work / f"band{code:02d}") for code in args.codes]
    workers = max(1, min(len(jobs), int(os.environ.get("ECPLL_JOBS", "2"))))
    with multiprocessing.Pool(workers) as pool:
        results = pool.map(ring.run_safe, jobs)
    status = 0
    for result in results:
        if isinstance(result, str):
            print(result, file=sys.stderr)
            status = 1
            continue
        code, freqs, powers = result
        low = bands.kvco_per_f(LEVELS[1], freqs[1], LEVELS[2], freqs[2])
        high = bands.kvco_per_f(LEVELS[3], freqs[3], LEVELS[4], freqs[4])
        print(f"{args.corner} band {code}, CTR {args.ctr}: " + " ".join(f"{f / 1e6:.1f}" for f in freqs)
              + f" MHz at {LEVELS} V; Kvco/f {low:.3f} /V at 0.28 V, {high:.3f} /V at 0.42 V;"
              + f" {powers[0] * 1e3:.2f} to {powers[-1] * 1e3:.2f} mW")
    print(f"cpu_s = {ring.cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
