#!/usr/bin/env python3
"""One-stage mismatch bench of the ring: edge-delay spread of a stage and of a tap buffer over named seeds."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import measure  # noqa: E402
import spice  # noqa: E402

SEEDS = [1001 + k for k in range(20)]
SIGMA_FIN = 25e-3
DEVICE = re.compile(r"^(N\S+)\s.*\bnfin=(\d+)\s+nf=(\d+)\s+m=(\d+)", re.IGNORECASE)


def mismatch_copy(text, cell):
    """Copy of a cell netlist, renamed cell_mc, with one delvtrand parameter per device."""
    body = re.search(rf"^\.subckt {cell} (.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SystemExit(f"no subckt {cell} in the netlist")
    lines = body.group(0).splitlines()
    fins, out = [], []
    for line in lines[1:]:
        match = DEVICE.match(line)
        if match:
            out.append(f"{line} delvtrand={{d{len(fins)}}}")
            fins.append(int(match.group(2)) * int(match.group(3)) * int(match.group(4)))
        else:
            out.append(line)
    params = " ".join(f"d{k}=0" for k in range(len(fins)))
    header = lines[0].replace(f".subckt {cell} ", f".subckt {cell}_mc ", 1) + f" params: {params}"
    return "\n".join([header] + out), np.array(fins)


def offsets(seed, fins):
    return np.random.default_rng(seed).standard_normal(fins.size) * SIGMA_FIN / np.sqrt(fins)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--vctrl", type=float, default=0.35)
    args = parser.parse_args()

    corner = spice.corner_from_env()
    stage, stage_fins = mismatch_copy(corner["netlist"], "ring_stage")
    tap, tap_fins = mismatch_copy(corner["netlist"], "ring_tap")
    bits = " ".join(f"b{k}" for k in range(5))
    chains = [stage, tap]
    vectors = []
    for k, seed in enumerate([None] + SEEDS):
        stage_d = np.zeros(stage_fins.size) if seed is None else offsets(seed, stage_fins)
        tap_d = np.zeros(tap_fins.size) if seed is None else offsets(seed + 5000, tap_fins)
        sp = " ".join(f"d{j}={v:.6e}" for j, v in enumerate(stage_d))
        tp = " ".join(f"d{j}={v:.6e}" for j, v in enumerate(tap_d))
        chains += [
            f"Xp{k} drv a{k} vbp vbn {bits} vdd 0 ring_stage",
            f"Xpt{k} a{k} pt{k} vdd 0 ring_tap",
            f"Xpa{k} a{k} pa{k} vdd 0 ring_tap",
            f"Xd{k} a{k} y{k} vbp vbn {bits} vdd 0 ring_stage_mc {sp}",
            f"Xn{k} y{k} z{k} vbp vbn {bits} vdd 0 ring_stage",
            f"Xt{k} y{k} t{k} vdd 0 ring_tap_mc {tp}",
            f"Xa{k} y{k} w{k} vdd 0 ring_tap",
            f"Cl{k} t{k} 0 {{6.3f*cspread}}",
            f"Cwt{k} t{k} 0 {{1f*wire*cspread}}",
            f"Cw{k} w{k} 0 {{2f*cspread}}",
        ] + [f"C{net}{k} {net}{k} 0 {{0.15f*wire*cspread}}" for net in ("a", "y", "z", "pt", "pa")]
        vectors += [f"v(a{k})", f"v(y{k})", f"v(t{k})"]

    values = {f"B{k}": (args.code >> k) & 1 for k in range(5)}
    vectors.append("v(iring)")
    values.update(VCTRL=args.vctrl, CHAINS="\n".join(chains), VECTORS=" ".join(vectors))
    deck = spice.fill((spice.ROOT / "design" / "ring_mismatch.sp").read_text(), values)
    folder = spice.ROOT / "build" / "runs" / f"ring_mismatch-{corner['name']}-{args.code}"
    _, cpu = spice.run(deck, folder, corner)

    names = [v[2:-1] for v in vectors]
    data = measure.read_wrdata(folder / "ring_mismatch.txt", names)
    t, half = data["time"], corner["vdd"] / 2
    if t[-1] < 3.19e-9:
        raise SystemExit(f"run stopped at {t[-1]:.3e} s")
    rows = []
    for k in range(len(SEEDS) + 1):
        a_rise, a_fall = (measure.crossings(t, data[f"a{k}"], half, e)[0] for e in ("rise", "fall"))
        y_rise, y_fall = (measure.crossings(t, data[f"y{k}"], half, e)[0] for e in ("rise", "fall"))
        t_rise, t_fall = (measure.crossings(t, data[f"t{k}"], half, e)[0] for e in ("rise", "fall"))
        rows.append([y_fall - a_rise, y_rise - a_fall, t_rise - y_rise, t_fall - y_fall])
    rows = np.array(rows) * 1e12
    names = ["stage_fall_ps", "stage_rise_ps", "tap_rise_ps", "tap_fall_ps"]
    for j, name in enumerate(names):
        print(f"{name}: nominal {rows[0, j]:.2f}, sigma {np.std(rows[1:, j], ddof=1):.3f}")
    print(f"iring_v: {data['iring'][-1]:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    sys.exit(main())
