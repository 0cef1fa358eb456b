#!/usr/bin/env python3
"""Duty bench: tap buffers, combiner and output buffer at 4.5 GHz with threshold mismatch, the
trim search as the logic runs it with one comparator decision per code, and the duty after trim."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import dutytrim  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from decks import progress  # noqa: E402

# named seeds of the threshold mismatch, 25 mV/sqrt(fins) on every device
SEEDS = (4501, 4502, 4503)
INSTANCES = [("ring_tap", f"xt{k}") for k in range(9)] + [("combiner", "xc"), ("outbuf", "xo")]

RING_HZ = 500e6
PERIOD = 1 / RING_HZ
CKC_PER_RING = 9
SOURCE_EDGE = 30e-12
FIRST_RISE = 20e-12
TMAX = "2p"

# Each code runs for two ring periods, from a stopped clock for the first code and otherwise
# from the settled state of the nearest code already run, with TRIM changed at the start. A run
# whose duty still moves by more than SETTLE_LIMIT over its last half ring period goes on for
# one ring period more, at most MAX_EXTEND times. A change of 16 codes at tt moved 0.12 % in the
# half period before 4 ns and 0.005 % before 6 ns.
FIRST_STOP = 2 * PERIOD
EXTEND_STOP = PERIOD
SETTLE_LIMIT = 2e-4
MAX_EXTEND = 4
CLKEN_RISE = 0.1e-9
TRIM_CHANGE = 20e-12
LOGIC_EDGE = 20e-12

# decision: REF rises at 50 ps and DHI is read at the end
REF_RISE = 50e-12
DECIDE_STOP = 0.5e-9
DECIDE_HOLD = 0.1e-9

# detector averaging nodes and the waveform each one averages
FILTERS = {"xo.ft1": "clkout", "xo.ft2": "clkout", "xo.fc1": "xo.clkoutb", "xo.fc2": "xo.clkoutb"}
COMPARED = ("xo.ft2", "xo.fc2")
# nodes behind the chopper, left to the operating point so they follow the preset and CHOP
FREE = ("xo.inp", "xo.inn", "xo.chopb")
SUPPLIES = {"combiner": "i(vcomb)", "outbuf": "i(vbuf)", "taps": "i(vtap)"}

WORKERS = max(1, int(os.environ.get("ECPLL_JOBS", "2")))
NICE = 10


def phase_sources(vdd):
    """Nine pulse sources, each periodic from t = 0, through bench drivers onto r0 to r8."""
    lines = []
    for k in range(9):
        rise = (FIRST_RISE + (k if k % 2 == 0 else k + 9) * PERIOD / 18) % PERIOD
        if rise < PERIOD / 2:
            low, high, start = 0, vdd, rise - SOURCE_EDGE / 2
        else:
            low, high, start = vdd, 0, rise - PERIOD / 2 - SOURCE_EDGE / 2
        lines.append(f"Vs{k} s{k} 0 PULSE({low:g} {high:g} {start:.6e} {SOURCE_EDGE:.3e} "
                     f"{SOURCE_EDGE:.3e} {PERIOD / 2 - SOURCE_EDGE:.6e} {PERIOD:.6e})")
        lines.append(f"Xs{k} s{k} r{k} vdrv 0 bench_drv")
    return "\n".join(lines)


def source_nodes(text):
    """Nodes that a bench voltage source holds, left out of every .ic."""
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "vV" and len(words) > 2 and words[2] == "0":
            nodes.add(words[1].lower())
    return nodes


def save_lines(names):
    vectors = [name if name.startswith("i(") else f"v({name})" for name in names]
    return "\n".join("save " + " ".join(vectors[k:k + 20]) for k in range(0, len(vectors), 20))


class Seed:
    """One mismatch seed: the runs of each code it visits, on one chain of states."""

    def __init__(self, seed, corner, folder, found):
        self.seed = seed
        self.corner = corner
        self.vdd = corner["vdd"]
        self.folder = Path(folder) / f"s{seed}"
        names, values = mismatch.draw(seed, found)
        self.offsets = list(zip(names, values))
        self.alters = mismatch.alters(names, values)
        self.template = (BENCH / "duty_tb.sp").read_text()
        self.sources = source_nodes(spice.fill(self.template, self.values(0, 0, "", "", "", "", "")))
        self.nodes = None
        self.waves = {}
        self.decisions = []
        self.cpu = 0.0
        self.runs = 0

    def values(self, pins_new, chop, initial, save, stop, save_from, uic, pins_old=None, ref=None):
        vdd = self.vdd
        out = dict(PHASES=phase_sources(vdd), CHOP=f"{vdd * chop:g}", INITIAL=initial,
                   ALTERS=self.alters, SAVE=save, TSTEP="1p", TSTOP=stop, TSAVE=save_from,
                   TMAX=TMAX, UIC=uic, WRITE="set filetype=binary\nwrite out.raw",
                   CLKEN_SOURCE=f"DC {vdd:g}", REF_SOURCE=ref or "DC 0")
        for k in range(6):
            new = vdd * ((pins_new >> k) & 1)
            old = new if pins_old is None else vdd * ((pins_old >> k) & 1)
            out[f"TRIM{k}"] = (f"PWL(0 {old:g} {TRIM_CHANGE:.3e} {old:g} "
                               f"{TRIM_CHANGE + LOGIC_EDGE:.3e} {new:g})")
        return out

    def run(self, name, values):
        folder = self.folder / name
        text, cpu = spice.run(spice.fill(self.template, values), folder, self.corner, NICE)
        self.cpu += cpu
        self.runs += 1
        data = dutytrim.read_raw(folder / "out.raw")
        (folder / "out.raw").unlink()
        return data, cpu

    def initial(self, state):
        return "\n".join(f".ic v({node})={value:.9g}" for node, value in state.items())

    def wave(self, code):
        """CLKOUT at one code, settled, with the state at the end of the run and the detector's
        settled averages."""
        if code in self.waves:
            return self.waves[code]
        vdd = self.vdd
        stop = FIRST_STOP
        if not self.waves:
            # stopped clock, CLKEN rising through the enable, from the operating point with the
            # filters held at mid-supply
            initial = self.initial({node: vdd / 2 for node in FILTERS})
            values = self.values(dutytrim.pins(code), 0, initial, "save all", f"{stop:.6e}",
                                 f"{stop - 1.6 * PERIOD:.6e}", "")
            values["CLKEN_SOURCE"] = (f"PWL(0 0 {CLKEN_RISE:.3e} 0 {CLKEN_RISE + LOGIC_EDGE:.3e} "
                                      f"{vdd:g})")
        else:
            start = min(self.waves, key=lambda visited: abs(visited - code))
            values = self.values(dutytrim.pins(code), 0, self.initial(self.waves[start]["state"]),
                                 save_lines(self.nodes + list(SUPPLIES.values())), f"{stop:.6e}",
                                 f"{stop - 1.6 * PERIOD:.6e}", "", pins_old=dutytrim.pins(start))
        data, cpu = self.run(f"code{code:02d}", values)
        self.check_end(data, stop, code)
        if self.nodes is None:
            self.nodes = sorted(name for name in data if name != "time" and "#" not in name
                                and not name.startswith("i(") and name not in self.sources)
            missing = [node for node in (*FILTERS, *FREE, "clkout", "ckc") if node not in self.nodes]
            if missing:
                raise dutytrim.DutyError(f"the output buffer has no node {missing[0]}")
        figures = self.clock_figures(data, stop)

        # carry on at the same code until the duty has settled
        extended = 0
        while figures["settle"] > SETTLE_LIMIT:
            if extended == MAX_EXTEND:
                raise dutytrim.DutyError(f"seed {self.seed} code {dutytrim.signed(code)}: duty still moves "
                                     f"{figures['settle'] * 100:.3f} % after {extended} more ring periods")
            extended += 1
            state = {node: float(data[node][-1]) for node in self.nodes}
            values = self.values(dutytrim.pins(code), 0, self.initial(state),
                                 save_lines(self.nodes + list(SUPPLIES.values())), f"{EXTEND_STOP:.6e}",
                                 "0", "")
            more, used = self.run(f"code{code:02d}_more{extended}", values)
            self.check_end(more, EXTEND_STOP, code)
            cpu += used
            earlier = data["time"] < stop
            data = {name: (np.concatenate((data[name][earlier] - stop, more[name])) if name == "time"
                           else np.concatenate((data[name][earlier], more[name])))
                    for name in more}
            stop = EXTEND_STOP
            figures = self.clock_figures(data, stop)

        t = data["time"]
        state = {node: float(data[node][-1]) for node in self.nodes}

        # settled averages, with the ripple of each filter at the last point kept
        window = t >= stop - PERIOD
        settled = {}
        for node, source in FILTERS.items():
            mean = dutytrim.mean_value(t, data[source], stop - PERIOD, stop)
            slope, offset = np.polyfit(t[window] - stop, data[node][window], 1)
            settled[node] = mean + (state[node] - offset)
        figures["means"] = {source: dutytrim.mean_value(t, data[source], stop - PERIOD, stop)
                            for source in set(FILTERS.values())}
        self.waves[code] = dict(figures, state=state, settled=settled, cpu=cpu, extended=extended)
        progress("duty", f"seed {self.seed} code {dutytrim.signed(code):+d}: "
                 f"{figures['duty'] * 100:.3f} %, settled to {figures['settle'] * 100:.4f} % "
                 f"after {extended} more periods, {cpu:.0f} CPU-s")
        return self.waves[code]

    def check_end(self, data, stop, code):
        if abs(data["time"][-1] - stop) > 1e-15:
            raise dutytrim.DutyError(f"seed {self.seed} code {code}: run ended at {data['time'][-1]:.4e} s")

    def clock_figures(self, data, stop):
        t, vdd = data["time"], self.vdd
        now = dutytrim.duty_cycle(t, data["clkout"], vdd / 2, stop, CKC_PER_RING)
        # the same nine pulses half a ring period earlier; any difference is settling
        earlier = dutytrim.duty_cycle(t, data["clkout"], vdd / 2, stop - PERIOD / 2, CKC_PER_RING)
        rise, fall = dutytrim.edge_times(t, data["clkout"], 0.2 * vdd, 0.8 * vdd, stop - PERIOD, stop)
        out = dict(duty=now, settle=abs(now - earlier), rise=rise, fall=fall,
                   ckc_duty=dutytrim.duty_cycle(t, data["ckc"], vdd / 2, stop, CKC_PER_RING),
                   delay=dutytrim.delay(t, data["ckc"], data["clkout"], vdd / 2, stop - PERIOD, stop))
        for block, vector in SUPPLIES.items():
            out[f"power_{block}"] = -vdd * dutytrim.mean_value(t, data[vector], stop - PERIOD, stop)
        return out

    def decide(self, code, chop):
        """One comparator decision at one code, the averaging nodes preset to their settled
        values for that code, on a REF rising edge. Returns DHI as 0 or 1."""
        wave = self.wave(code)
        vdd = self.vdd
        state = {node: value for node, value in wave["state"].items() if node not in FREE}
        state.update(wave["settled"])
        ref = f"PWL(0 0 {REF_RISE:.3e} 0 {REF_RISE + LOGIC_EDGE:.3e} {vdd:g})"
        values = self.values(dutytrim.pins(code), chop, self.initial(state),
                             save_lines(["ref", "dhi", *COMPARED]), f"{DECIDE_STOP:.6e}", "0", "",
                             ref=ref)
        data, cpu = self.run(f"code{code:02d}_chop{chop}", values)
        self.check_end(data, DECIDE_STOP, code)
        t = data["time"]
        edge = measure.crossings(t, data["ref"], vdd / 2, "rise")
        if edge.size != 1:
            raise dutytrim.DutyError(f"seed {self.seed} code {code}: {edge.size} REF edges in the decision run")
        held = data["dhi"][t >= DECIDE_STOP - DECIDE_HOLD]
        if np.all(held > 0.9 * vdd):
            dhi = 1
        elif np.all(held < 0.1 * vdd):
            dhi = 0
        else:
            raise dutytrim.DutyError(f"seed {self.seed} code {code} chop {chop}: DHI undecided "
                                 f"({held.min():.3f} to {held.max():.3f} V)")
        seen = [float(np.interp(edge[0], t, data[node])) for node in COMPARED]
        wanted = [wave["settled"][node] for node in COMPARED]
        error = (seen[0] - seen[1]) - (wanted[0] - wanted[1])
        self.decisions.append(dict(code=code, chop=chop, dhi=dhi, preset_error=error, cpu=cpu))
        return dhi

    def search(self):
        """Both polarities, decision by decision, then the logic's final code."""
        searches = {0: dutytrim.Search(), 1: dutytrim.Search()}
        for _ in range(dutytrim.BITS):
            for chop, search in searches.items():
                dhi = self.decide(search.applied, chop)
                search.decide(dutytrim.above_from_dhi(dhi, chop))
        ends = {chop: search.end for chop, search in searches.items()}
        final, fail = dutytrim.final_code(ends[0], ends[1])
        self.wave(final)
        return ends, final, fail


def run_seed(args):
    seed, corner, folder, found = args
    item = Seed(seed, corner, folder, found)
    ends, final, fail = item.search()
    return item, ends, final, fail


def corner_setup():
    corner = spice.corner_from_env("duty")
    if not os.environ.get("SIGNOFF_HEADER"):
        wire = float(os.environ.get("ECPLL_WIRE", "1"))
        if wire != 1:
            corner["folder"] = Path(f"{corner['folder']}-wire{wire:g}")
    if corner["vdd"] is None:
        raise spice.SimError(f"unknown corner {corner['name']!r}")
    return corner


def main():
    started = time.time()
    corner = corner_setup()
    folder = Path(corner["folder"])
    text = (corner["netlist"] + (ROOT / "blocks" / "combiner.sp").read_text()
            + (ROOT / "blocks" / "outbuf.sp").read_text())
    found = [device for cell, instance in INSTANCES for device in mismatch.devices(text, cell, [instance])]
    jobs = [(seed, corner, folder, found) for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(SEEDS))) as pool:
        results = list(pool.map(run_seed, jobs))

    figures = []
    after, before, lefts, fails, balances = {}, {}, {}, {}, {}
    for item, ends, final, fail in results:
        s = item.seed
        untrimmed = item.waves[dutytrim.MID]
        trimmed = item.waves[final]
        before[s] = untrimmed["duty"] * 100
        after[s] = trimmed["duty"] * 100
        lefts[s] = dutytrim.range_left(final)
        fails[s] = int(fail)
        balances[s] = dutytrim.balance_point(
            [(w["means"]["clkout"] - w["means"]["xo.clkoutb"], w["duty"]) for w in item.waves.values()])
        figures += [(f"duty_before_pct_s{s}", before[s]), (f"duty_after_pct_s{s}", after[s]),
                    (f"ckc_duty_pct_s{s}", untrimmed["ckc_duty"] * 100),
                    (f"code_chop0_s{s}", dutytrim.signed(ends[0])), (f"code_chop1_s{s}", dutytrim.signed(ends[1])),
                    (f"code_final_s{s}", dutytrim.signed(final)), (f"trim_fail_s{s}", fails[s]),
                    (f"range_left_codes_s{s}", lefts[s]), (f"codes_run_s{s}", len(item.waves)),
                    (f"cpu_s{s}_s", item.cpu)]
        if balances[s] is not None:
            figures.append((f"detector_balance_pct_s{s}", balances[s] * 100))
        log = " ".join(f"{dutytrim.signed(d['code']):+d}/{d['chop']}:{d['dhi']}" for d in item.decisions)
        progress("duty", f"seed {s}: decisions (code/CHOP:DHI) {log}")

    seed, error = dutytrim.worst_error(after)
    figures.insert(0, ("duty_error_pct", error))
    figures.insert(1, ("duty_error_seed", seed))
    seed, error = dutytrim.worst_error(before)
    figures += [("duty_before_error_pct", error), ("duty_before_error_seed", seed),
                ("trim_fail", max(fails.values())), ("range_left_codes", min(lefts.values()))]
    bracketed = {s: b * 100 for s, b in balances.items() if b is not None}
    if bracketed:
        seed, error = dutytrim.worst_error(bracketed)
        figures += [("detector_error_pct", bracketed[seed] - 50), ("detector_error_seed", seed)]
    finals = [item.waves[final] for item, _, final, _ in results]
    every = [w for item, *_ in results for w in item.waves.values()]
    decisions = [d for item, *_ in results for d in item.decisions]
    figures += [("rise_ps", max(w["rise"] for w in finals) * 1e12),
                ("fall_ps", max(w["fall"] for w in finals) * 1e12),
                ("delay_ps", float(np.mean([w["delay"] for w in finals])) * 1e12),
                ("power_combiner_uw", float(np.mean([w["power_combiner"] for w in finals])) * 1e6),
                ("power_outbuf_uw", float(np.mean([w["power_outbuf"] for w in finals])) * 1e6),
                ("power_taps_uw", float(np.mean([w["power_taps"] for w in finals])) * 1e6),
                ("settle_pct", max(w["settle"] for w in every) * 100),
                ("preset_error_mv", max(abs(d["preset_error"]) for d in decisions) * 1e3),
                ("mismatch_devices", len(results[0][0].offsets)), ("seeds", len(SEEDS)),
                ("runs", sum(item.runs for item, *_ in results)),
                ("extended_runs", sum(w["extended"] for w in every)),
                ("cpu_s", sum(item.cpu for item, *_ in results)), ("wall_s", time.time() - started)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, dutytrim.DutyError, OSError) as exc:
        print(f"duty bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
