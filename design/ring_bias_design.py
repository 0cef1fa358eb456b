#!/usr/bin/env python3
"""Design runs of the ring's bias alone (design/ring_bias.sp): operating points over corners,
VCTRL and CTR, and transients through PRESET and CTR changes with the real filters.

  ring_bias_design.py dc [--corners tt,ss,ff] [--csv FILE]
  ring_bias_design.py compare OLD.csv NEW.csv
  ring_bias_design.py preset [--corners ...]
  ring_bias_design.py carries [--corners ...] [--vctrl 0.28,0.35,0.42] [--hold SECONDS]
  ring_bias_design.py sag [--corners ...]
"""

import argparse
import csv
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import measure
import spice

DECK = Path(__file__).resolve().parent / "ring_bias.sp"
VCTRLS = (0.28, 0.35, 0.42)
CODES = (0, 128, 255)
STAGES = 9
EDGE = 200e-12

# filter capacitor nodes and their voltages with the capacitors empty
EMPTY_FILTERS = (("xbias.xdac.vf", "{vdd}"),)

# the worst carries, both ways
CARRIES = ((127, 128), (63, 64), (191, 192), (31, 32), (15, 16))


def bits(code):
    if not 0 <= code <= 255:
        raise ValueError(f"CTR code {code} out of range")
    return [(code >> k) & 1 for k in range(8)]


def dc_stimulus(vdd):
    lines = [f"Vb{k} cs{k} 0 0" for k in range(8)]
    lines += ["Vpr prs 0 0", f"Vpb prbs 0 {vdd}"]
    return "\n".join(lines)


DC_SAVE = "save v(vbp) v(vbn) i(vsn) i(vsp) i(vddb)"


def dc_control(vdd, points):
    """One operating point a (VCTRL, CTR, PRESET) point, each echoed as a ROW line."""
    out = [DC_SAVE]
    for point in points:
        out += dc_point(vdd, *point)
    return "\n".join(out)


def dc_point(vdd, vctrl, code, preset):
    """Control lines of one operating point, echoed as a ROW line."""
    out = [f"alter vctrl dc = {vctrl}"]
    out += [f"alter vb{k} dc = {vdd * b}" for k, b in enumerate(bits(code))]
    return out + [
        f"alter vpr dc = {vdd * preset}",
        f"alter vpb dc = {vdd * (1 - preset)}",
        "op",
        "let r_vbp = v(vbp)",
        "let r_vbn = v(vbn)",
        "let r_in = i(vsn)",
        "let r_ip = i(vsp)",
        "let r_idd = -i(vddb)",
        f'echo "ROW {vctrl} {code} {preset} $&r_vbp $&r_vbn $&r_in $&r_ip $&r_idd"']


def parse_rows(text, expected):
    """ROW lines of a dc run: vctrl, code, preset, VBP, VBN, one starve device's NMOS and PMOS
    current (A) and the bias block's supply current (A)."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("ROW "):
            continue
        fields = line.split()[1:]
        if len(fields) != 8:
            raise measure.MeasureError(f"garbled row: {line!r}")
        try:
            values = [float(f) for f in fields]
        except ValueError as exc:
            raise measure.MeasureError(f"garbled row: {line!r}") from exc
        if not all(np.isfinite(values)):
            raise measure.MeasureError(f"non-finite row: {line!r}")
        vctrl, code, preset, vbp, vbn, i_n, i_p, idd = values
        rows.append(dict(vctrl=vctrl, code=int(code), preset=int(preset), vbp=vbp, vbn=vbn,
                         i_n=i_n / STAGES, i_p=i_p / STAGES, idd=idd))
    if len(rows) != expected:
        raise measure.MeasureError(f"{len(rows)} operating points, {expected} expected")
    return rows


def corner_for(name):
    """A corner outside sign-off; ECPLL_NETLIST names a folder of other cell netlists."""
    corner = spice.corner_from_env("ring_bias")
    corner = dict(corner, name=name, vdd=spice.CORNERS[name]["vdd"],
                  header=spice.corner_header(name))
    other = os.environ.get("ECPLL_NETLIST")
    if other:
        files = sorted(Path(other).glob("*.spice"))
        if not files:
            raise spice.SimError(f"no netlists in {other}")
        corner["netlist"] = "".join(f.read_text() + "\n" for f in files)
        block = Path(other) / "ring.sp"
        if block.exists():
            corner["block"] = str(block.resolve())
    return corner


def deck_for(corner, values):
    deck = spice.fill(DECK.read_text(), values)
    if "block" in corner:
        deck = deck.replace(".include blocks/ring.sp", f".include {corner['block']}")
    return deck


def run_dc(corner_name, points):
    corner = corner_for(corner_name)
    vdd = corner["vdd"]
    deck = deck_for(corner, dict(VCTRL=0.35, STIMULUS=dc_stimulus(vdd), IC="",
                                 CONTROL=dc_control(vdd, points)))
    folder = spice.ROOT / "build" / "runs" / f"ring_bias_dc{os.environ.get('ECPLL_TAG', '')}-{corner_name}"
    text, cpu = spice.run(deck, folder, corner)
    return parse_rows(text, len(points)), cpu


def compare_rows(old, new):
    """Largest relative difference (%) of VBP, VBN and the two starve currents, matched by point."""
    key = lambda r: (r["vctrl"], r["code"], r["preset"])
    old_by = {key(r): r for r in old}
    worst = dict(vbp=0.0, vbn=0.0, i_n=0.0, i_p=0.0)
    if not new:
        raise measure.MeasureError("no rows to compare")
    for r in new:
        if key(r) not in old_by:
            raise measure.MeasureError(f"point {key(r)} missing from the reference")
        o = old_by[key(r)]
        for name in worst:
            d = abs(r[name] - o[name]) / abs(o[name]) * 100
            worst[name] = max(worst[name], d)
    return worst


# transients

def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def logic_wave(events, level, vdd):
    """Piecewise-linear logic level from (time, state) events; level(state) gives 0 or 1.

    Each edge is written in ten steps and followed by a few points of the new level. The
    points are breakpoints, so the run takes small steps through the edge: with one segment an
    edge and a 5 ns step limit, ngspice stopped at the CTR decoder's output ("timestep too
    small") at 30 % of the edge."""
    t0, s0 = events[0]
    points = [(0.0, vdd * level(s0))]
    for t, s in events[1:]:
        old, new = points[-1][1], vdd * level(s)
        if new == old:
            continue
        points.append((t, old))
        points += [(t + EDGE * k / 10, old + (new - old) * k / 10) for k in range(1, 11)]
        points += [(t + EDGE + hold, new) for hold in (2e-9, 5e-9, 10e-9, 20e-9)]
    return pwl(points)


def tran_stimulus(events, vdd):
    """events: (time, code, preset), the first at time 0."""
    codes = [(t, c) for t, c, _ in events]
    presets = [(t, p) for t, _, p in events]
    lines = [f"Vb{k} cs{k} 0 {logic_wave(codes, lambda c, k=k: bits(c)[k], vdd)}" for k in range(8)]
    lines.append(f"Vpr prs 0 {logic_wave(presets, lambda p: p, vdd)}")
    lines.append(f"Vpb prbs 0 {logic_wave(presets, lambda p: 1 - p, vdd)}")
    return "\n".join(lines)


def run_tran(corner_name, events, stop, name, empty=True, vctrl=0.35, tmax=5e-9, sag=0.0):
    """Transient of the bias with the CTR and PRESET events; a sag steps both supplies and the
    drain level down at SAG_AT (sag_deck)."""
    corner = corner_for(corner_name)
    vdd = corner["vdd"]
    ic = ".ic " + " ".join(f"v({n})={v}" for n, v in EMPTY_FILTERS) if empty else ""
    control = "\n".join([
        "save i(vsn) i(vsp) v(vbp) v(vbn) i(vddb)",
        f"tran 1n {stop:.6e} 0 {tmax:.3e}",
        "wrdata ring_bias.txt i(vsn) i(vsp) v(vbp) v(vbn) i(vddb)"])
    deck = deck_for(corner, dict(VCTRL=vctrl, STIMULUS=tran_stimulus(events, vdd),
                                 IC=ic, CONTROL=control))
    if sag:
        deck = sag_deck(deck, vdd, sag)
    folder = spice.ROOT / "build" / "runs" / f"ring_bias_{name}{os.environ.get('ECPLL_TAG', '')}-{corner_name}"
    text, cpu = spice.run(deck, folder, corner)
    data = measure.read_wrdata(folder / "ring_bias.txt", ["i_n", "i_p", "vbp", "vbn", "idd"])
    if data["time"][-1] < 0.999 * stop:
        raise spice.SimError(f"{name} at {corner_name}: run stopped at {data['time'][-1]:.3e} s")
    data["i_n"] = -data["i_n"] / STAGES
    data["i_p"] = data["i_p"] / STAGES
    return data, cpu


def value_at(t, i, at):
    t, i = measure._check(t, i)
    if not t[0] <= at <= t[-1]:
        raise measure.MeasureError(f"time {at:.3e} s lies outside the run")
    return float(np.interp(at, t, i))


def settle_error_pct(t, i, at, final):
    """Distance from the final value at a time, in percent of the final value."""
    if final == 0:
        raise measure.MeasureError("final value is zero")
    return abs(value_at(t, i, at) - final) / abs(final) * 100


def excursion_pct(t, i, start, stop, before, after):
    """Largest excursion beyond the two end values of a change inside [start, stop], in percent
    of the final value; 0 when the current stays between them."""
    t, i = measure._check(t, i)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError("fewer than two samples inside the change")
    lo, hi = min(before, after), max(before, after)
    seg = i[inside]
    beyond = max(float(seg.max()) - hi, lo - float(seg.min()), 0.0)
    return beyond / abs(after) * 100


def ramp_time(t, i, start, before, after, fraction=1 - np.exp(-1)):
    """Time after start at which the current first covers the given fraction of its change."""
    t, i = measure._check(t, i)
    if after == before:
        raise measure.MeasureError("no change")
    progress = (i - before) / (after - before)
    later = (t > start) & (progress >= fraction)
    if not later.any():
        raise measure.MeasureError("the change never reaches the fraction")
    k = int(np.argmax(later))
    if t[k - 1] <= start:
        return float(t[k] - start)
    # interpolate between the last sample below and the first above
    p0, p1 = progress[k - 1], progress[k]
    return float(t[k - 1] + (fraction - p0) / (p1 - p0) * (t[k] - t[k - 1]) - start)


# scenarios

PRESET_EVENTS = ((0.0, 128, 1),        # power-up, filters empty, PRESET on, reset code
                 (1.0e-6, 128, 0),     # PRESET falls
                 (1.5e-6, 78, 1),      # restart with CTR at 78 (as if centring had moved it)
                 (3.0e-6, 78, 0),
                 (4.0e-6, 128, 1),     # a ratio write: PRESET on, CTR back to 128
                 (5.0e-6, 128, 0))     # PRESET falls
PRESET_STOP = 7.0e-6
START_UP = 0.3e-6


def preset_figures(data):
    t = data["time"]
    out = {}
    for name in ("i_n", "i_p"):
        i = data[name]
        final_128 = value_at(t, i, 1.0e-6 - 10e-9)
        final_78 = value_at(t, i, 3.0e-6 - 10e-9)
        out[f"{name}_powerup_pct"] = settle_error_pct(t, i, START_UP, final_128)
        out[f"{name}_to78_pct"] = settle_error_pct(t, i, 1.5e-6 + START_UP, final_78)
        final_back = value_at(t, i, 5.0e-6 - 10e-9)
        out[f"{name}_to128_pct"] = settle_error_pct(t, i, 4.0e-6 + START_UP, final_back)
        # every PRESET fall: the current after the fall against the current just before it
        for fall in (1.0e-6, 3.0e-6, 5.0e-6):
            before = value_at(t, i, fall - 10e-9)
            span = t[(t > fall) & (t <= fall + 0.45e-6)]
            seg = np.interp(span, t, i)
            key = f"{name}_fall{fall * 1e6:.0f}_pct"
            out[key] = float(np.max(np.abs(seg - before)) / abs(before) * 100)
    return out


def carry_events(pair, hold):
    """One worst carry up and back from the lower code settled, each code held for `hold`.
    Returns the events, the stop time and the times of the two changes."""
    low, high = pair
    events = [(0.0, low, 0), (hold, high, 0), (2 * hold, low, 0)]
    return events, 3 * hold, [hold, 2 * hold]


def carry_figures(data, changes, hold, settle=50e-9):
    """Worst excursion beyond the end values, the share of each change that arrives within
    `settle` (the fine part and any kick) and the time constant of the rest."""
    t = data["time"]
    out = {}
    for name in ("i_n", "i_p"):
        i = data[name]
        worst, taus, abrupt = 0.0, [], []
        for start in changes:
            before = value_at(t, i, start - 10e-9)
            after = value_at(t, i, start + hold - 10e-9)
            worst = max(worst, excursion_pct(t, i, start, start + hold, before, after))
            early = value_at(t, i, start + settle)
            abrupt.append((early - before) / (after - before))
            taus.append(ramp_time(t, i, start + settle, early, after))
        out[f"{name}_excursion_pct"] = worst
        out[f"{name}_abrupt_share_min"] = min(abrupt)
        out[f"{name}_abrupt_share_max"] = max(abrupt)
        out[f"{name}_tau_min_us"] = min(taus) * 1e6
        out[f"{name}_tau_max_us"] = max(taus) * 1e6
    return out


def merge_carry_figures(parts):
    """Worst over the carries: the largest excursion, share and time constant and the
    smallest share and time constant."""
    if not parts:
        raise measure.MeasureError("no carry runs")
    out = {}
    for key in parts[0]:
        values = [part[key] for part in parts]
        out[key] = min(values) if key.endswith("_min") or key.endswith("_min_us") else max(values)
    return out


# A supply sag at CTR 128 and VMID: the starving current settled at VDD and at VDD less SAG
# (operating points), and the current SAG_DELAYS after a step of the supply at SAG_AT. Both
# supplies of the deck and the starve devices' drain level move together.
SAG = 0.02
SAG_AT = 100e-9
SAG_EDGE = 0.2e-9
SAG_DELAYS = (5e-9, 50e-9)
SAG_SOURCES = ("Vddb vddb 0 {vdd}", "Vddl vddl 0 {vdd}", "Vh hdd 0 {vdd/2}")


def step_change_pct(t, i, at, delays):
    """Change of the current `delay` after a step at `at`, in percent of its value 1 ns
    before the step, for each delay."""
    before = value_at(t, i, at - 1e-9)
    if before == 0:
        raise measure.MeasureError("the current is zero before the step")
    return [(value_at(t, i, at + d) / before - 1) * 100 for d in delays]


def sag_deck(deck, vdd, sag):
    """The deck with its two supplies and the drain level stepped down by sag at SAG_AT."""
    for line in SAG_SOURCES:
        if deck.count(line) != 1:
            raise spice.SimError(f"ring_bias.sp must hold the line {line!r} once")
        name, plus, minus, _ = line.split()
        scale = 0.5 if name == "Vh" else 1.0
        wave = pwl([(0.0, scale * vdd), (SAG_AT, scale * vdd), (SAG_AT + SAG_EDGE, scale * (vdd - sag))])
        deck = deck.replace(line, f"{name} {plus} {minus} {wave}")
    return deck


def run_sag(corner_name):
    """Stage currents' change for the sag: settled (dc) and after the step (tran)."""
    corner = corner_for(corner_name)
    vdd = corner["vdd"]
    tag = os.environ.get("ECPLL_TAG", "")
    control = [DC_SAVE]
    for v in (vdd, vdd - SAG):
        control += [f"alter vddb dc = {v}", f"alter vddl dc = {v}", f"alter vh dc = {v / 2}"]
        control += dc_point(vdd, 0.35, 128, 0)
    deck = deck_for(corner, dict(VCTRL=0.35, STIMULUS=dc_stimulus(vdd), IC="", CONTROL="\n".join(control)))
    text, cpu = spice.run(deck, spice.ROOT / "build" / "runs" / f"ring_bias_sagdc{tag}-{corner_name}", corner)
    settled, moved = parse_rows(text, 2)
    out = {f"{name}_dc_pct": (moved[name] / settled[name] - 1) * 100 for name in ("i_n", "i_p")}

    data, cpu_tran = run_tran(corner_name, [(0.0, 128, 0)], SAG_AT + max(SAG_DELAYS) + 10e-9, "sagtr",
                              empty=False, tmax=0.5e-9, sag=SAG)
    for name in ("i_n", "i_p"):
        for delay, value in zip(SAG_DELAYS, step_change_pct(data["time"], data[name], SAG_AT, SAG_DELAYS)):
            out[f"{name}_tran{delay * 1e9:.0f}ns_pct"] = value
    return out, cpu + cpu_tran


def run_carry(corner, pair, hold, vctrl):
    events, stop, changes = carry_events(pair, hold)
    name = f"carry{pair[0]}_{pair[1]}_v{vctrl * 1000:.0f}"
    data, cpu = run_tran(corner, events, stop, name, False, vctrl)
    return carry_figures(data, changes, hold), cpu


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("dc", "compare", "preset", "carries", "sag"))
    parser.add_argument("files", nargs="*")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--csv")
    parser.add_argument("--hold", type=float, default=40e-6)
    parser.add_argument("--vctrl", default="0.35", help="VCTRL levels of the carries, V, comma-separated")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    jobs = min(int(os.environ.get("ECPLL_JOBS", "2")), len(corners))

    if args.mode == "compare":
        old, new = (read_csv(f) for f in args.files)
        for corner in sorted({r["corner"] for r in new}):
            w = compare_rows([r for r in old if r["corner"] == corner],
                             [r for r in new if r["corner"] == corner])
            print(" ".join([f"{corner}:"] + [f"{k}_diff_pct = {v:.4f}" for k, v in w.items()]))
        return 0

    cpu_total = 0.0
    if args.mode == "dc":
        points = [(v, c, p) for v in VCTRLS for c in CODES for p in (0, 1)]
        with ProcessPoolExecutor(jobs) as pool:
            results = list(pool.map(run_dc, corners, [points] * len(corners)))
        table = []
        for corner, (rows, cpu) in zip(corners, results):
            cpu_total += cpu
            for r in rows:
                table.append(dict(r, corner=corner))
            vdd = spice.CORNERS[corner]["vdd"]
            mid = next(r for r in rows if (r["vctrl"], r["code"], r["preset"]) == (0.35, 128, 0))
            print(f"{corner}_bias_power_mw = {mid['idd'] * vdd * 1e3:.4f}")
            for r in rows:
                if r["preset"] == 0:
                    on = next(x for x in rows if x["preset"] == 1 and x["vctrl"] == r["vctrl"]
                              and x["code"] == r["code"])
                    print(f"{corner} vctrl {r['vctrl']:.2f} ctr {r['code']:3d}: vbp {r['vbp']:.5f} "
                          f"vbn {r['vbn']:.5f} i_n {r['i_n'] * 1e3:.5f} mA i_p {r['i_p'] * 1e3:.5f} mA "
                          f"idd {r['idd'] * 1e6:.2f} uA, preset on-off {(on['i_n'] / r['i_n'] - 1) * 100:+.4f} %")
        if args.csv:
            write_csv(args.csv, table)
    elif args.mode == "preset":
        with ProcessPoolExecutor(jobs) as pool:
            futures = [pool.submit(run_tran, c, PRESET_EVENTS, PRESET_STOP, "preset", True)
                       for c in corners]
            results = [f.result() for f in futures]
        for corner, (data, cpu) in zip(corners, results):
            cpu_total += cpu
            for key, value in preset_figures(data).items():
                print(f"{corner}_{key} = {value:.4f}")
    elif args.mode == "sag":
        with ProcessPoolExecutor(jobs) as pool:
            results = list(pool.map(run_sag, corners))
        for corner, (figures, cpu) in zip(corners, results):
            cpu_total += cpu
            for key, value in figures.items():
                print(f"{corner}_{key} = {value:.4f}")
    else:
        levels = [float(v) for v in args.vctrl.split(",")]
        cases = [(c, v, pair) for c in corners for v in levels for pair in CARRIES]
        jobs = min(int(os.environ.get("ECPLL_JOBS", "2")), len(cases))
        with ProcessPoolExecutor(jobs) as pool:
            futures = [pool.submit(run_carry, c, pair, args.hold, v) for c, v, pair in cases]
            results = [f.result() for f in futures]
        for corner in corners:
            for vctrl in levels:
                parts = []
                for (c, v, pair), (figures, cpu) in zip(cases, results):
                    if (c, v) == (corner, vctrl):
                        cpu_total += cpu
                        parts.append(figures)
                        worst = max(figures["i_n_excursion_pct"], figures["i_p_excursion_pct"])
                        print(f"{corner} vctrl {vctrl:.2f} carry {pair[0]}-{pair[1]}: excursion {worst:.4f} %")
                tag = f"{corner}_v{vctrl * 1000:.0f}"
                for key, value in merge_carry_figures(parts).items():
                    print(f"{tag}_{key} = {value:.4f}")
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


def write_csv(path, rows):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def read_csv(path):
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise measure.MeasureError(f"{path} holds no rows")
    out = []
    for r in rows:
        out.append(dict(corner=r["corner"], vctrl=float(r["vctrl"]), code=int(r["code"]),
                        preset=int(r["preset"]), vbp=float(r["vbp"]), vbn=float(r["vbn"]),
                        i_n=float(r["i_n"]), i_p=float(r["i_p"]), idd=float(r["idd"])))
    return out


if __name__ == "__main__":
    sys.exit(main())
