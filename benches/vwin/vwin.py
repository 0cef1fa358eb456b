#!/usr/bin/env python3
"""VCTRL window comparator bench: static thresholds with mismatch seeds, then REF-sampled decisions,
kickback into the loop filter and power in one transient."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import measure  # noqa: E402
import spice  # noqa: E402

SEEDS = [7101 + k for k in range(20)]
WORKERS = max(1, int(os.environ.get("ECPLL_JOBS", "3")))
SIGMA_FIN = 25e-3
# Every sweep has a 10 GOhm shunt on each node, because at -40 C the idle nodes of a copy can
# leave its operating point undefined. A sweep that still loses convergence is run again with
# longer iteration limits, then with a finer step where a comparator flips. The longer limits
# stay out of the first try: they made a sweep take five times the CPU, the shunt did not.
SHUNT = ".options rshunt=1e10"
LIMITS = ".options rshunt=1e10 itl1=1000 itl2=1000"
DC_TRIES = [("0.5m", SHUNT), ("0.5m", LIMITS), ("0.2m", LIMITS), ("0.1m", LIMITS)]
STEP_MV = 4.0
LEVELS_PER_STEP = 3
PERIOD = 10e-9
FIRST_EDGE = 2e-9
PUMP_CHARGE = 40e-6 * 80e-12
C2, C1 = 1.3e-12, 42e-12

# crossings of the specification's ranges, run outside sign-off only
CROSSINGS = {
    "ss_cold": dict(model="SS", vdd=0.665, temp=-40, rspread=1.15, cspread=1.10),
    "ff_hot": dict(model="FF", vdd=0.665, temp=125, rspread=0.85, cspread=0.90),
}

DEVICE = re.compile(r"^N\S*\s.*\bnfin=(\d+)\s+nf=(\d+)\s+m=(\d+)", re.IGNORECASE)
INSTANCE = re.compile(r"^(X\S+)\s+(.*?)\s+(\S+)\s*(\$.*)?$", re.IGNORECASE)


def corner_setup():
    name = os.environ.get("ECPLL_CORNER", "tt")
    if os.environ.get("SIGNOFF_HEADER") or name not in CROSSINGS:
        corner = spice.corner_from_env("vwin")
    else:
        c = CROSSINGS[name]
        spice.CORNERS[name] = c
        corner = dict(name=name, vdd=c["vdd"], temp=c["temp"], header=spice.corner_header(name),
                      netlist=spice.cell_netlist(os.environ.get("ECPLL_CELLS", "*").split(",")),
                      folder=spice.ROOT / "build" / "runs" / f"vwin-{name}")
    if corner["vdd"] is None:
        raise spice.SimError(f"unknown corner {name!r}")
    corner["cspread"] = float(os.environ.get("SIGNOFF_CSPREAD", spice.CORNERS.get(corner["name"], {}).get("cspread", 1.0)))
    return corner


def subckts(netlist):
    """Cell name to (port line, body lines) for every .subckt in a netlist."""
    out = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)(.*?)\n(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        out[match.group(1).lower()] = (match.group(2).strip(), match.group(3).splitlines())
    return out


def mismatch_block(block_text, cells, seed):
    """A copy of the vwin block named vwin_sSEED whose every device carries its own delvtrand,
    drawn from the seed at 25 mV/sqrt(fins), with one cell copy per instance."""
    rng = np.random.default_rng(seed)
    body = re.search(r"^\.subckt vwin (.*?)\n(.*?)^\.ends", block_text, re.MULTILINE | re.DOTALL)
    if not body:
        raise spice.SimError("no subckt vwin in blocks/vwin.sp")
    copies, lines, count = [], [f".subckt vwin_s{seed} {body.group(1)}"], 0
    for line in body.group(2).splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            lines.append(line)
            continue
        inst, nets, cell = match.group(1), match.group(2), match.group(3).lower()
        if cell not in cells:
            raise spice.SimError(f"cell {cell} of {inst} is not in the netlist")
        ports, cell_lines = cells[cell]
        name = f"{cell}_{inst.lower()}_s{seed}"
        out = [f".subckt {name} {ports}"]
        for cell_line in cell_lines:
            device = DEVICE.match(cell_line)
            if device:
                fins = int(device.group(1)) * int(device.group(2)) * int(device.group(3))
                cell_line = f"{cell_line} delvtrand={rng.standard_normal() * SIGMA_FIN / np.sqrt(fins):.6e}"
                count += 1
            out.append(cell_line)
        copies.append("\n".join(out + [".ends"]))
        lines.append(f"{inst} {nets} {name}")
    if count == 0:
        raise spice.SimError("no device took a mismatch offset")
    return "\n".join(copies + lines + [".ends"]), count


def threshold(sweep, decision, level, edge):
    """The one input value at which a decision crosses level on the given edge."""
    found = measure.crossings(sweep, decision, level, edge)
    if found.size != 1:
        raise measure.MeasureError(f"{found.size} {edge} crossings where one was expected")
    return float(found[0])


def staircase(low, high):
    """PWL text and the level of VCTRL meant at each REF rising edge."""
    step = STEP_MV * 1e-3
    levels = [0.35] * 3
    for value in (low + step, low - step, high - step, high + step):
        levels += [value] * LEVELS_PER_STEP
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        change = FIRST_EDGE + (k - 1) * PERIOD + 1e-9
        points += [(change, levels[k - 1]), (change + 0.1e-9, levels[k])]
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points), np.array(levels)


def expected(levels, low, high):
    return (levels > high).astype(int), (levels < low).astype(int)


def first_edges(count):
    """The first REF edge after each level change of the staircase, which VCTRL reached only 9 ns
    before and which a small overdrive need not resolve yet."""
    index = np.arange(count)
    return (index >= 3) & ((index - 3) % LEVELS_PER_STEP == 0)


def sample(t, signal, times):
    return np.interp(times, t, signal)


def charge(t, current, start, stop):
    inside = (t >= start) & (t <= stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    iw = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return float(np.trapezoid(iw, tw))


def run_dc(corner, folder, pool=None, after_nominal=None):
    """Static thresholds of the nominal block and of each seed, one deck each, because the
    high-gain comparators of several copies in one sweep do not converge together.

    The nominal sweep runs first and its thresholds go to after_nominal, so that the transient
    can start beside the seeds' sweeps, which run in the pool when one is given."""
    cells = subckts(corner["netlist"])
    block = (spice.ROOT / "blocks" / "vwin.sp").read_text()
    template = (Path(__file__).resolve().parent / "vwin_dc.sp").read_text()
    half = corner["vdd"] / 2

    def sweep(seed):
        if seed is None:
            copy, cell, count = "", "vwin", 0
        else:
            copy, count = mismatch_block(block, cells, seed)
            cell = f"vwin_s{seed}"
        run_folder = folder / ("nominal" if seed is None else f"seed{seed}")
        cpu = 0.0
        for k, (step, options) in enumerate(DC_TRIES):
            deck = spice.fill(template, dict(MISMATCH=copy, CELL=cell, STEP=step, OPTIONS=options))
            try:
                _, used = spice.run(deck, run_folder, corner)
                cpu += used
                print(f"{run_folder.name}: {used:.1f} CPU-s, try {k + 1}", file=sys.stderr, flush=True)
                break
            except spice.SimError as exc:
                cpu += getattr(exc, "cpu", 0.0)
                print(f"{run_folder.name}: try {k + 1} stopped after {getattr(exc, 'cpu', 0.0):.1f} CPU-s",
                      file=sys.stderr, flush=True)
                if k == len(DC_TRIES) - 1:
                    raise
        data = measure.read_wrdata(run_folder / "vwin_dc.txt", ["hd", "ld"])
        return (threshold(data["time"], data["ld"], half, "fall"),
                threshold(data["time"], data["hd"], half, "rise"), count, cpu)

    results = [sweep(None)]
    if after_nominal is not None:
        after_nominal(results[0][0], results[0][1])
    results += list((pool.map if pool is not None else map)(sweep, SEEDS))
    lows, highs, counts, cpus = zip(*results)
    return np.array(lows), np.array(highs), counts[-1], float(sum(cpus))


def run_transient(corner, folder, low, high):
    pwl, levels = staircase(low, high)
    stop = FIRST_EDGE + (len(levels) - 1) * PERIOD + 4e-9
    deck = spice.fill((Path(__file__).resolve().parent / "vwin_tb.sp").read_text(), dict(STAIRCASE=pwl, STOP=f"{stop:.4e}"))
    _, cpu = spice.run(deck, folder, corner)
    print(f"{folder.name}: {cpu:.1f} CPU-s", file=sys.stderr, flush=True)
    names = ["ref", "vctrl", "vhi", "vlo", "ivdd", "ikick"]
    data = measure.read_wrdata(folder / "vwin_tb.txt", names)
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SimError(f"transient stopped at {t[-1]:.4e} s of {stop:.4e} s")
    vdd = corner["vdd"]
    edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    if edges.size != len(levels):
        raise measure.MeasureError(f"{edges.size} REF rising edges, {len(levels)} expected")
    seen = sample(t, data["vctrl"], edges - 20e-12)
    vhi = sample(t, data["vhi"], edges + 3e-9) > vdd / 2
    vlo = sample(t, data["vlo"], edges + 3e-9) > vdd / 2
    want_hi, want_lo = expected(seen, low, high)

    # output held for the whole cycle: no swing inside any cycle after clock-to-output
    held = True
    for k in range(edges.size - 1):
        inside = (t > edges[k] + 0.5e-9) & (t < edges[k + 1])
        for name in ("vhi", "vlo"):
            span = data[name][inside]
            held &= bool(span.max() - span.min() < 0.1 * vdd)

    # kickback and power over cycle 1, VCTRL at 0.35 V since the start
    start = edges[1] - 0.2e-9
    fall = edges[1] + 0.5 * PERIOD - 0.2e-9
    rise_q = charge(t, data["ikick"], start, fall)
    fall_q = charge(t, data["ikick"], fall, start + PERIOD)
    net_q = rise_q + fall_q
    power = measure.average_power(t, -data["ivdd"], vdd, start, start + PERIOD)
    return dict(seen=seen, vhi=vhi, vlo=vlo, want_hi=want_hi, want_lo=want_lo, held=held,
                rise_q=rise_q, fall_q=fall_q, net_q=net_q, power=power, cpu=cpu)


def main():
    # Under sign-off this bench starts when the machine is full and has 15 minutes. At nice 10,
    # one run at a time, its ff run did not end within them in the clean-clone sign-off run of
    # af509eb (seven of its 21 sweeps left), so it runs at normal priority and its seeds' sweeps
    # and the transient run WORKERS at a time.
    started = time.process_time()
    corner = corner_setup()
    folder = Path(corner["folder"])
    tran_job = []
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            def start_transient(low, high):
                tran_job.append(pool.submit(run_transient, corner, folder / "tran", low, high))

            lows, highs, devices, cpu_dc = run_dc(corner, folder / "dc", pool, start_transient)
            tran = tran_job[0].result()
    except (spice.SimError, measure.MeasureError) as exc:
        print(exc, file=sys.stderr)
        return 1
    low, high = lows[0], highs[0]

    cspread = corner["cspread"]
    kick = max(abs(tran["rise_q"]), abs(tran["fall_q"]))
    hits = (tran["vhi"] == tran["want_hi"]) & (tran["vlo"] == tran["want_lo"])
    first = first_edges(hits.size)
    right, total = int(np.sum(hits[~first])), int(np.sum(~first))
    first_right, first_total = int(np.sum(hits[first])), int(np.sum(first))
    figures = [
        ("thl_v", low), ("thh_v", high),
        ("thl_vdd_ratio", low / corner["vdd"]), ("thh_vdd_ratio", high / corner["vdd"]),
        ("thl_error_mv", (low - 0.28) * 1e3), ("thh_error_mv", (high - 0.42) * 1e3),
        ("thl_sigma_mv", np.std(lows[1:], ddof=1) * 1e3), ("thh_sigma_mv", np.std(highs[1:], ddof=1) * 1e3),
        ("thl_worst_seed_v", lows[1:][np.argmax(abs(lows[1:] - low))]),
        ("thh_worst_seed_v", highs[1:][np.argmax(abs(highs[1:] - high))]),
        ("window_min_mv", np.min(highs - lows) * 1e3),
        ("decisions_right", right), ("decisions_total", total),
        ("first_edge_right", first_right), ("first_edge_total", first_total), ("outputs_held", int(tran["held"])),
        ("kick_rise_fc", tran["rise_q"] * 1e15), ("kick_fall_fc", tran["fall_q"] * 1e15),
        ("kick_net_fc", tran["net_q"] * 1e15), ("input_current_na", tran["net_q"] / PERIOD * 1e9),
        ("kick_c2_uv", kick / (C2 * cspread) * 1e6), ("kick_filter_uv", kick / ((C1 + C2) * cspread) * 1e6),
        ("kick_of_pump_pct", kick / PUMP_CHARGE * 100),
        ("power_uw", tran["power"] * 1e6),
        ("mismatch_devices", devices), ("seeds", len(SEEDS)),
    ]
    print(f"corner {corner['name']}: vdd {corner['vdd']} V, {corner['temp']} C; seeds {SEEDS[0]} to {SEEDS[-1]}",
          file=sys.stderr)
    print("VCTRL at each REF edge (mV), VHI and VLO sampled: "
          + " ".join(f"{v * 1e3:.1f}:{int(h)}{int(lo)}" for v, h, lo in zip(tran["seen"], tran["vhi"], tran["vlo"])),
          file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    print(f"cpu_s = {cpu_dc + tran['cpu'] + time.process_time() - started:.1f}")
    if right != total or not tran["held"]:
        print("vwin: a sampled decision is wrong or an output moved inside a cycle", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
