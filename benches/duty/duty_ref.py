#!/usr/bin/env python3
"""Duty trim at the REF rate on transistors, from a stopped clock, with the trim logic in Icarus.

  python3 benches/duty/duty_ref.py            run, then read the result
  python3 benches/duty/duty_ref.py --report   read what the last checkpoint of a run holds
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import duty  # noqa: E402
import dutytrim  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402
from decks import progress  # noqa: E402

SEED = 4501
LOGIC = "duty_ref_logic"
SOURCES = [BENCH / "duty_ref_logic.sv", ROOT / "rtl" / "ecpll_trim.sv"]

# the waits and samples of rtl/ecpll_trim.sv
WAIT_ENABLE = 8
WAIT_STEP = 6
DECISIONS = 16
SEARCHES = 2 * dutytrim.BITS

# REF, CLKEN and the logic's reset
REF_PERIOD = 10e-9
REF_FIRST = 5e-9
LOGIC_EDGE = 20e-12
RESET_LOW = (0.1e-9, 1e-9)
CLKEN_RISE = 3e-9

# The last decision falls on REF edge 1 + 8 + 12 x 22 - 6 = 267 after CLKEN, at 2.665 us, and
# the run goes on for three REF periods and a half at the applied code.
STOP = 2.7e-6
TMAX = "2p"
CHECKPOINT = 250e-9
CKC_PER_REF = 45
NICE = 5

SAVED = ["ref", "clken", "dhi", "clkout", "xo.ft2", "xo.fc2", "done", "fail", "chop",
         *[f"trim{k}" for k in range(6)]]
LOG_LINE = re.compile(r"logic (\d+) ps: dhi ([01xz]) trim ([01xz]{6}) chop ([01xz]) done ([01xz]) "
                      r"fail ([01xz]) state (\d+)")


# Reading the run

def level(t, v, times, vdd, name):
    """Logic level of v at each of the times, 0 or 1; a value not within 10 % of a rail raises."""
    t, v = measure._check(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise dutytrim.DutyError(f"{name} read outside the run")
    values = np.interp(times, t, v)
    high, low = values > 0.9 * vdd, values < 0.1 * vdd
    if not np.all(high | low):
        bad = times[~(high | low)][0]
        raise dutytrim.DutyError(f"{name} at {bad * 1e9:.3f} ns is "
                                 f"{np.interp(bad, t, v):.3f} V, not a logic level")
    return high.astype(int)


def code_from_pins(pins):
    """Offset-binary code from TRIM5..TRIM0 as the logic drives them (sign and magnitude)."""
    if not 0 <= pins <= dutytrim.TOP:
        raise dutytrim.DutyError(f"pins {pins} outside 0 to {dutytrim.TOP}")
    if pins & dutytrim.MID:
        return pins
    return dutytrim.MID - pins


def pin_code(data, times, vdd):
    """Offset-binary code on the TRIM pins at each of the times."""
    t = data["time"]
    pins = sum(level(t, data[f"trim{k}"], times, vdd, f"TRIM{k}") << k for k in range(6))
    return [code_from_pins(int(p)) for p in np.atleast_1d(pins)]


def schedule(edges, enable):
    """REF edges of each decision after CLKEN rises at enable: a list of (sample edge times,
    decision edge time), as far as the edges go. The first edge after CLKEN starts the wait, the
    decision is taken on its last sample, and the next wait starts on the edge after that."""
    edges = np.asarray(edges, dtype=float)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise dutytrim.DutyError("REF edges are not in order")
    after = edges[edges > enable]
    out = []
    first = 1 + WAIT_ENABLE
    while len(out) < SEARCHES and first + DECISIONS <= after.size:
        samples = after[first:first + DECISIONS]
        out.append((samples, samples[-1]))
        first += DECISIONS + WAIT_STEP
    return out


def decisions(data, vdd):
    """Every decision the run holds: its time, the code and CHOP it was taken at, the count of
    samples that say 'above 50 %' and the majority, checked against the search the logic runs."""
    t = data["time"]
    edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    enables = measure.crossings(t, data["clken"], vdd / 2, "rise")
    if enables.size != 1:
        raise dutytrim.DutyError(f"CLKEN rises {enables.size} times, once expected")
    searches = {0: dutytrim.Search(), 1: dutytrim.Search()}
    out = []
    for number, (samples, decided) in enumerate(schedule(edges, enables[0])):
        codes = set(pin_code(data, samples, vdd))
        chops = set(level(t, data["chop"], samples, vdd, "CHOP"))
        if len(codes) != 1 or len(chops) != 1:
            raise dutytrim.DutyError(f"TRIM or CHOP changed inside decision {number + 1}")
        code, chop = codes.pop(), int(chops.pop())
        expected_chop = number // dutytrim.BITS
        search = searches[expected_chop]
        if chop != expected_chop or code != search.applied:
            raise dutytrim.DutyError(f"decision {number + 1} at code {dutytrim.signed(code):+d} CHOP {chop}, "
                                     f"the search expects {dutytrim.signed(search.applied):+d} "
                                     f"CHOP {expected_chop}")
        dhi = level(t, data["dhi"], samples, vdd, "DHI")
        above = int(np.sum(dhi ^ chop))
        majority = above >= DECISIONS // 2
        search.decide(majority)
        out.append(dict(time=float(decided), code=code, chop=chop, dhi=dhi, above=above,
                        majority=int(majority)))
    ends = {chop: search.end for chop, search in searches.items() if search.done}
    return out, ends, edges


def check_log(text, found, edges, vdd):
    """The DHI samples in the logic's own log must match those read from the waveform."""
    logged = {int(m.group(1)) * 1e-12: m.group(2) for m in LOG_LINE.finditer(text)}
    if not logged:
        raise dutytrim.DutyError("the logic wrote no line to the log")
    times = np.array(sorted(logged))
    for number, item in enumerate(found):
        samples = edges[np.searchsorted(edges, item["time"]) - DECISIONS + 1:][:DECISIONS]
        for edge, dhi in zip(samples, item["dhi"]):
            near = times[np.argmin(np.abs(times - edge))]
            if abs(near - edge) > 20e-12:
                raise dutytrim.DutyError(f"no logic line at the REF edge of {edge * 1e9:.3f} ns")
            if logged[near] != str(dhi):
                raise dutytrim.DutyError(f"decision {number + 1}: the logic sampled DHI {logged[near]} "
                                         f"at {near * 1e9:.3f} ns, the waveform reads {dhi}")


def figures(data, vdd, stop, log_text=None):
    """Figures of a finished run, as (name, value) pairs; a figure that cannot be read raises."""
    t = data["time"]
    if abs(t[-1] - stop) > 1e-15:
        raise dutytrim.DutyError(f"the run ended at {t[-1] * 1e9:.3f} ns, not at {stop * 1e9:.3f} ns")
    found, ends, edges = decisions(data, vdd)
    if len(found) != SEARCHES:
        raise dutytrim.DutyError(f"{len(found)} decisions in the run, {SEARCHES} expected")
    if log_text is not None:
        check_log(log_text, found, edges, vdd)
    final, fail = dutytrim.final_code(ends[0], ends[1])

    # after DONE
    last = found[-1]["time"]
    done_rise = measure.crossings(t, data["done"], vdd / 2, "rise")
    if done_rise.size != 1 or not last < done_rise[0] < last + REF_PERIOD / 2:
        raise dutytrim.DutyError("DONE does not rise once on the last decision")
    if stop - done_rise[0] < 2 * REF_PERIOD:
        raise dutytrim.DutyError("less than two REF periods after DONE")
    applied = pin_code(data, [done_rise[0] + 1e-9, stop], vdd)
    if len(set(applied)) != 1:
        raise dutytrim.DutyError("TRIM moved after DONE")
    trim_fail = int(level(t, data["fail"], [stop], vdd, "TRIM_FAIL")[0])
    if applied[0] != final or trim_fail != int(fail):
        raise dutytrim.DutyError(f"the logic applied {dutytrim.signed(applied[0]):+d} with TRIM_FAIL "
                                 f"{trim_fail}, the search ends at {dutytrim.signed(final):+d} with {int(fail)}")

    out = []
    for number, item in enumerate(found, 1):
        duty_at = dutytrim.duty_cycle(t, data["clkout"], vdd / 2, item["time"], CKC_PER_REF)
        out += [(f"decision{number}_ns", item["time"] * 1e9),
                (f"decision{number}_code", dutytrim.signed(item["code"])),
                (f"decision{number}_chop", item["chop"]),
                (f"decision{number}_above_samples", item["above"]),
                (f"decision{number}_above", item["majority"]),
                (f"decision{number}_duty_pct", duty_at * 100)]
    out += [("code_chop0", dutytrim.signed(ends[0])), ("code_chop1", dutytrim.signed(ends[1])),
            ("code_final", dutytrim.signed(final)), ("done", 1), ("done_ns", done_rise[0] * 1e9),
            ("trim_fail", trim_fail),
            ("duty_before_pct", dutytrim.duty_cycle(t, data["clkout"], vdd / 2, found[0]["time"],
                                                    CKC_PER_REF) * 100),
            ("duty_after_pct", dutytrim.duty_cycle(t, data["clkout"], vdd / 2, stop, CKC_PER_REF) * 100),
            ("reached_ns", t[-1] * 1e9)]
    return out


def partial(data, vdd):
    """What a checkpoint holds: the time reached and the decisions taken so far."""
    t = data["time"]
    out = [("reached_ns", t[-1] * 1e9)]
    found, ends, _ = decisions(data, vdd)
    for number, item in enumerate(found, 1):
        out += [(f"decision{number}_ns", item["time"] * 1e9),
                (f"decision{number}_code", dutytrim.signed(item["code"])),
                (f"decision{number}_chop", item["chop"]),
                (f"decision{number}_above_samples", item["above"]),
                (f"decision{number}_above", item["majority"])]
    out += [(f"code_chop{chop}", dutytrim.signed(end)) for chop, end in ends.items()]
    out.append(("decisions", len(found)))
    return out


# The run

def control(stop):
    """Checkpoints: the run stops every CHECKPOINT, writes what it has so far and goes on. A
    stop condition stays true once met, so each is deleted before the next is set."""
    marks = np.arange(CHECKPOINT, stop - CHECKPOINT / 2, CHECKPOINT)
    write = "write part.raw\nshell mv -f part.raw out.raw"
    first = f"stop when time > {marks[0]:.4e}" if marks.size else ""
    steps = [f"{write}\ndelete all\nstop when time > {mark:.4e}\nresume" for mark in marks[1:]]
    if marks.size:
        steps.append(f"{write}\ndelete all\nresume")
    return first, "\n".join(steps + [write])


def deck_values(corner, stop):
    vdd = corner["vdd"]
    text = (corner["netlist"] + (ROOT / "blocks" / "combiner.sp").read_text()
            + (ROOT / "blocks" / "outbuf.sp").read_text())
    found = [device for cell, instance in duty.INSTANCES
             for device in mismatch.devices(text, cell, [instance])]
    names, values = mismatch.draw(SEED, found)
    stops, checkpoints = control(stop)
    edge = LOGIC_EDGE
    return dict(
        PHASES=duty.phase_sources(vdd),
        REF_SOURCE=(f"PULSE(0 {vdd:g} {REF_FIRST - edge / 2:.4e} {edge:.3e} {edge:.3e} "
                    f"{REF_PERIOD / 2 - edge:.4e} {REF_PERIOD:.4e})"),
        CLKEN_SOURCE=f"PWL(0 0 {CLKEN_RISE:.4e} 0 {CLKEN_RISE + edge:.4e} {vdd:g})",
        RESET_SOURCE=(f"PWL(0 {vdd:g} {RESET_LOW[0]:.4e} {vdd:g} {RESET_LOW[0] + edge:.4e} 0 "
                      f"{RESET_LOW[1]:.4e} 0 {RESET_LOW[1] + edge:.4e} {vdd:g})"),
        ALTERS=mismatch.alters(names, values), SAVE="save " + " ".join(f"v({n})" for n in SAVED),
        STOPS=stops, CHECKPOINTS=checkpoints, TSTOP=f"{stop:.4e}", TMAX=TMAX), len(names)


def run(corner, folder, stop):
    values, devices = deck_values(corner, stop)
    deck = spice.fill((BENCH / "duty_ref.sp").read_text(), values)
    folder = spice.prepare(deck, folder, corner)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / LOGIC), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise spice.SimError(f"iverilog failed:\n{compiled.stderr}")
    progress("duty_ref", f"{corner['name']} seed {SEED}, {devices} devices, run to {stop * 1e9:g} ns in {folder}")
    with open(folder / "ngspice.log", "w") as log:
        proc = subprocess.Popen(["nice", "-n", str(NICE), "ngspice", "-b", "deck.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        (folder / "ngspice.pid").write_text(f"{proc.pid}\n")
        _, status, usage = os.wait4(proc.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu_s").write_text(f"{cpu:.1f}\n")
    code = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if any(f in line for f in spice.FAILED)]
    if code != 0 or spice.DONE not in text or failed:
        tail = "\n".join((failed or text.splitlines())[-8:])
        raise spice.SimError(f"ngspice did not finish in {folder} (exit {code}):\n{tail}")
    return text, cpu


def running_cpu(folder):
    """CPU seconds of the run so far, from its finished record or from the live process."""
    done = folder / "cpu_s"
    if done.exists():
        return float(done.read_text())
    pid = int((folder / "ngspice.pid").read_text())
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--report", action="store_true")
    parser.add_argument("--stop", type=float, default=STOP, help="stop time in seconds, for short trials")
    args = parser.parse_args()

    corner = duty.corner_setup()
    folder = spice.ROOT / "build" / "duty_ref" / corner["name"]
    vdd = corner["vdd"]
    if args.report:
        data = dutytrim.read_raw(folder / "out.raw")
        finished = abs(data["time"][-1] - args.stop) < 1e-15
        if finished:
            text = (folder / "ngspice.log").read_text(errors="replace")
            out = figures(data, vdd, args.stop, text)
        else:
            out = partial(data, vdd)
        out += [("seed", SEED), ("cpu_s", running_cpu(folder))]
        print("\n".join(measure.figure_lines(dict(out), ".6g")))
        return 0 if finished else 1

    started = time.time()
    text, cpu = run(corner, folder, args.stop)
    data = dutytrim.read_raw(folder / "out.raw")
    if args.stop < STOP:
        out = partial(data, vdd)
    else:
        out = figures(data, vdd, args.stop, text)
    out += [("seed", SEED), ("cpu_s", cpu), ("wall_s", time.time() - started)]
    print("\n".join(measure.figure_lines(dict(out), ".6g")))
    return 0 if args.stop >= STOP else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, dutytrim.DutyError, OSError, ValueError) as exc:
        print(f"duty_ref failed: {exc}", file=sys.stderr)
        sys.exit(1)
