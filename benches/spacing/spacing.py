#!/usr/bin/env python3
"""Spacing bench: ring and combiner at 500 MHz, the spacing of successive CKC rising edges
against a ninth of the ring period, with threshold mismatch over five named seeds."""

import multiprocessing
import os
import resource
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parent / "lib"))
import decks  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import edge_spacing  # noqa: E402
import spice  # noqa: E402

TARGET_HZ = 500e6
CTR_MID = 128

# Band that holds 500 MHz near VMID with CTR at mid-scale (ring bench picks of the present
# ring: 2 at ss, 6 at tt, 12 at ff). The bench checks the choice: VCTRL for 500 MHz must lie
# inside the centring window, and the nominal run must come within FREQ_TOLERANCE of it.
BAND = {"ss": 2, "tt": 6, "ff": 12}
WINDOW_V = (0.28, 0.42)
FREQ_TOLERANCE = 0.005

# VCTRL for 500 MHz from two nominal runs, ln f taken as linear in VCTRL between them
PICK_LEVELS = (0.32, 0.40)
PICK_SETTLE_S = 6e-9
PICK_PERIODS = 2

SEEDS = (2601, 2602, 2603, 2604, 2605)

# The ring starts at full swing from ring_ic. Its period is within 0.03 % of its final value
# after 6 ns and the start's uneven spacing has decayed to about 0.05 ps after 8 ns at ss
# (a 30 ns run of the nominal deck). The figures are the means over PERIODS ring
# periods after SETTLE_S.
SETTLE_S = 8e-9
PERIODS = 5
# ff takes a finer limit, as in the ring bench: at 3 ps its runs stopped on the IREF diode
# (bref) within 0.22 ns
STEP = {"ff": "1.5p"}
DEFAULT_STEP = "3p"
# one extra period and a half, so the window holds PERIODS whole periods on a slower ring
SPARE_PERIODS = 1.5
# The ring's period may move by at most this much between the first and the last period of
# the window, or the window is taken as unsettled.
DRIFT_LIMIT = 1e-3

# A run that stops is run once more with a 100 Mohm shunt on every node in place of 1 Gohm,
# which has rescued the ring's operating point in the ring bench.
RSHUNT = ("1e9", "1e8")

# CKC rising edge at most a third of a spacing after its tap's rising edge
LABEL_WINDOW = 1 / (3 * 9 * TARGET_HZ)
NAMES = ([f"r{k}" for k in range(9)] + [f"t{k}" for k in range(9)] + ["ckc", "ivddc"])


def log(text):
    decks.progress("spacing", text)


def pool_size():
    return max(1, int(os.environ.get("ECPLL_JOBS", "2")))


def band_for(corner):
    # A crossing takes its process corner's band, which the bench's window check then judges.
    # Outside sign-off ECPLL_BAND names another, such as the band the ring bench picks there.
    if os.environ.get("ECPLL_BAND") and not os.environ.get("SIGNOFF_CORNER"):
        return int(os.environ["ECPLL_BAND"])
    process = spice.process_name(corner)
    if process not in BAND:
        raise spice.SimError(f"no band is known for corner {corner['name']}")
    return BAND[process]


def mismatch_devices(text):
    """Every transistor of the nine stages, the eighteen tap buffers and the combiner.

    The ring's bias is left out, because its lines are shared by all nine stages, so its
    offsets move the period and no spacing. The divider-input copies on the dummy taps are
    left out too, because they load a tap buffer's output and not a ring node."""
    found = []
    for k in range(9):
        found += mismatch.devices(text, "ring_stage", ["xring", f"xs{k}"])
    for k in range(9):
        found += mismatch.devices(text, "ring_tap", ["xring", f"xt{k}"])
        found += mismatch.devices(text, "ring_tap", ["xring", f"xa{k}"])
    found += mismatch.devices(text, "combiner", ["xcomb"])
    return found


def stop_time(settle, periods, frequency):
    """Stop time as written on the deck's tran line, so the end-of-run check compares like with like."""
    return float(f"{settle + (periods + SPARE_PERIODS) / frequency:.4e}")


def run_job(job, rshunt=RSHUNT[0]):
    """One transient: (label, waveforms, CPU seconds)."""
    label, corner, folder, vctrl, tstop, alters = job
    vdd = corner["vdd"]
    code = band_for(corner)
    values = {f"B{k}": (code >> k) & 1 for k in range(5)}
    values.update({f"C{k}": (CTR_MID >> k) & 1 for k in range(8)})
    vectors = [f"v(xring.r{k})" for k in range(9)] + [f"v(t{k})" for k in range(9)] + ["v(ckc)"]
    values.update(VCTRL_PWL=f"0 {vctrl:.5f} {tstop:.4e} {vctrl:.5f}", TSTOP=f"{tstop:.4e}",
                  STEP=STEP.get(spice.process_name(corner), DEFAULT_STEP),
                  RING_IC=decks.ring_ic("xring", vdd), ALTERS=alters, RSHUNT=rshunt,
                  SAVES=" ".join(vectors + ["vddc#branch"]),
                  VECTORS=" ".join(vectors + ["i(vddc)"]))
    deck = spice.fill((BENCH / "spacing.sp").read_text(), values)
    log(f"{label} started, VCTRL {vctrl:.4f} V, {tstop * 1e9:.1f} ns")
    _, cpu = spice.run(deck, folder, corner)
    data = measure.read_wrdata(Path(folder) / "spacing.txt", NAMES)
    # ngspice echoes the end marker after an aborted transient too
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise spice.SimError(f"{label}: run stopped at {data['time'][-1]:.4e} s of {tstop:.4e} s")
    log(f"{label} finished, {cpu:.0f} CPU-s, {data['time'].size} points")
    return label, data, cpu


def run_safe(job):
    try:
        return run_job(job)
    except spice.SimError as exc:
        log(f"{job[0]} run again with the smaller shunt: {str(exc).splitlines()[-1]}")
    except measure.MeasureError as exc:
        return job[0], f"{job[0]} failed: {exc}", 0.0
    try:
        return run_job(job, RSHUNT[1])
    except (spice.SimError, measure.MeasureError) as exc:
        return job[0], f"{job[0]} failed: {exc}", 0.0


def analyse(data, vdd, periods):
    """Spacing errors, their parts, the ring period and the combiner's power of one run."""
    t, half = data["time"], vdd / 2
    rises = {k: measure.crossings(t, data[f"r{k}"], half, "rise") for k in range(9)}
    falls = {k: measure.crossings(t, data[f"r{k}"], half, "fall") for k in range(9)}
    taps = {k: measure.crossings(t, data[f"t{k}"], half, "rise") for k in range(9)}
    edges = measure.crossings(t, data["ckc"], half, "rise")
    labels = edge_spacing.label_edges(edges, taps, LABEL_WINDOW)
    means, period = edge_spacing.spacings(edges, labels, periods)
    errors = edge_spacing.spacing_errors(means, period)
    parts = edge_spacing.spacing_parts(edges, labels, rises, falls, taps, periods)

    # settling: the period of the window's first and last ring period
    used = edges[-(periods * 9 + 1):]
    first, last = used[9] - used[0], used[-1] - used[-10]
    drift = (last - first) / period
    # i(vddc) is positive into the source, so the combiner draws -i(vddc)
    power = measure.average_power(t, -data["ivddc"], vdd, used[0], used[-1])
    return dict(errors=errors, parts=parts, period=period, drift=drift, power=power)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_pool(pool, jobs):
    results, failed = {}, False
    for label, result, _ in pool.imap_unordered(run_safe, jobs):
        if isinstance(result, str):
            log(result)
            failed = True
        else:
            results[label] = result
    if failed:
        raise spice.SimError("a run failed")
    return results


def vctrl_for(levels, frequencies, target):
    """VCTRL for target from two levels, ln f linear in VCTRL."""
    (v1, v2), (f1, f2) = levels, frequencies
    if not (f1 > 0 and f2 > 0 and f2 != f1 and v2 != v1):
        raise measure.MeasureError(f"no gain between {f1:.4e} Hz at {v1} V and {f2:.4e} Hz at {v2} V")
    return v1 + (np.log(target) - np.log(f1)) * (v2 - v1) / (np.log(f2) - np.log(f1))


def main():
    os.nice(10)
    corner = spice.corner_from_env("spacing")
    work = Path(corner["folder"])
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner["vdd"]
    text = corner["netlist"] + "\n" + (spice.ROOT / "blocks" / "ring.sp").read_text() + "\n" + \
        (spice.ROOT / "blocks" / "combiner.sp").read_text()
    try:
        band = band_for(corner)
        found = mismatch_devices(text)
    except (spice.SimError, measure.MeasureError) as exc:
        log(str(exc))
        return 1
    log(f"{corner['name']}, band {band}, {len(found)} devices with mismatch, {pool_size()} workers")

    pool = multiprocessing.Pool(pool_size())
    try:
        # VCTRL for 500 MHz
        tstop = stop_time(PICK_SETTLE_S, PICK_PERIODS, 0.9 * TARGET_HZ)
        jobs = [(f"pick{round(v * 100):03d}", corner, work / f"pick{round(v * 100):03d}", v, tstop, "")
                for v in PICK_LEVELS]
        picks = run_pool(pool, jobs)
        freqs = [1 / analyse(picks[job[0]], vdd, PICK_PERIODS)["period"] for job in jobs]
        vctrl = vctrl_for(PICK_LEVELS, freqs, TARGET_HZ)
        log("pick: " + ", ".join(f"{f / 1e6:.2f} MHz at {v} V" for v, f in zip(PICK_LEVELS, freqs)) +
            f", so {vctrl:.4f} V for {TARGET_HZ / 1e6:.0f} MHz")
        if not WINDOW_V[0] <= vctrl <= WINDOW_V[1]:
            raise measure.MeasureError(f"band {band} needs VCTRL {vctrl:.3f} V for {TARGET_HZ / 1e6:.0f} MHz, "
                                       f"outside the window {WINDOW_V[0]} to {WINDOW_V[1]} V")

        # nominal and mismatch runs
        tstop = stop_time(SETTLE_S, PERIODS, 0.98 * TARGET_HZ)
        jobs = [("nominal", corner, work / "nominal", vctrl, tstop, "")]
        for seed in SEEDS:
            alters = mismatch.alters(*mismatch.draw(seed, found))
            jobs.append((f"seed{seed}", corner, work / f"seed{seed}", vctrl, tstop, alters))
        runs = run_pool(pool, jobs)
        results = {label: analyse(data, vdd, PERIODS) for label, data in runs.items()}
    except (spice.SimError, measure.MeasureError) as exc:
        log(str(exc))
        return 1
    finally:
        pool.close()
        pool.join()

    nominal = results["nominal"]
    f_nominal = 1 / nominal["period"]
    if abs(f_nominal / TARGET_HZ - 1) > FREQ_TOLERANCE:
        log(f"the nominal ring runs at {f_nominal / 1e6:.2f} MHz, not within "
            f"{FREQ_TOLERANCE * 100:.1f} % of {TARGET_HZ / 1e6:.0f} MHz")
        return 1
    for label, result in results.items():
        if abs(result["drift"]) > DRIFT_LIMIT:
            log(f"{label}: the ring period moves by {result['drift'] * 100:.3f} % over the window, unsettled")
            return 1

    figures = {}
    per_seed = {seed: edge_spacing.worst(results[f"seed{seed}"]["errors"]) for seed in SEEDS}
    worst_seed = max(SEEDS, key=lambda seed: abs(per_seed[seed][1]))
    worst_node, worst_error = per_seed[worst_seed]
    parts = results[f"seed{worst_seed}"]["parts"][worst_node]
    every = [v for seed in SEEDS for v in results[f"seed{seed}"]["errors"].values()]
    figures["spacing_error_ps"] = abs(worst_error) * 1e12
    figures["spacing_worst_seed"] = worst_seed
    figures["spacing_worst_node"] = worst_node
    figures["spacing_worst_signed_ps"] = worst_error * 1e12
    for name in ("fall", "rise", "tap", "combiner"):
        figures[f"spacing_worst_{name}_ps"] = parts[name] * 1e12
    for seed in SEEDS:
        figures[f"spacing_error_seed{seed}_ps"] = abs(per_seed[seed][1]) * 1e12
    figures["spacing_rms_ps"] = float(np.sqrt(np.mean(np.square(every)))) * 1e12
    for name in ("fall", "rise", "tap", "combiner"):
        values = [split[name] for seed in SEEDS for split in results[f"seed{seed}"]["parts"].values()]
        figures[f"spacing_{name}_rms_ps"] = float(np.sqrt(np.mean(np.square(values)))) * 1e12
    figures["spacing_nominal_ps"] = abs(edge_spacing.worst(nominal["errors"])[1]) * 1e12
    figures["vctrl_v"] = vctrl
    figures["band"] = band
    figures["ring_mhz"] = f_nominal / 1e6
    seed_freqs = [1 / results[f"seed{seed}"]["period"] / 1e6 for seed in SEEDS]
    figures["ring_seed_min_mhz"] = min(seed_freqs)
    figures["ring_seed_max_mhz"] = max(seed_freqs)
    figures["ckc_ghz"] = 9 * f_nominal / 1e9
    figures["ring_drift_pct"] = max(abs(r["drift"]) for r in results.values()) * 100
    figures["combiner_power_uw"] = nominal["power"] * 1e6
    figures["mismatch_devices"] = len(found)
    figures["periods"] = PERIODS
    figures["cpu_s"] = cpu_seconds()

    try:
        print("\n".join(measure.figure_lines(figures, ".4f")))
    except measure.MeasureError as exc:
        log(str(exc))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
