#!/usr/bin/env python3
"""Model bench: block runs at the corner, the loop model with the register block's pump codes,
lock time and, at tt, the noise budget. Figures go to stdout as name = value."""

import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "model"))
import lock  # noqa: E402
import measure  # noqa: E402
import blocks  # noqa: E402
import noise  # noqa: E402
import pll  # noqa: E402
import registers  # noqa: E402
import spice  # noqa: E402
from decks import corner_spread  # noqa: E402

TARGETS = {"2g7": (3, 300e6), "3g6": (4, 400e6), "4g5": (5, 500e6)}
WINDOW_LEVELS = (0.28, 0.42)
# Icp spread taken as three sigma of the mismatch seeds
SPREAD_SIGMAS = 3.0
# the plan's narrowest PERR window; the reset pulse at the corner is taken off it
PERR_WINDOW_S = 150e-12
STAGES = 9
KICKS = 16
KICK_CHARGE_C = 40e-15
KICK_SPACING = 2 + 1 / KICKS
BIAS_POINTS = 16
NOISE_CORNERS = ("tt",)
JITTER_BAND = (100e3, 25e6)
OFFSETS = np.logspace(4, 8, 401)
CLKOUT_HZ = 4.5e9
# white supply noise for the jitter per nV/rtHz
SUPPLY_NOISE_V = 1e-9


def log(text):
    print(text, file=sys.stderr, flush=True)


def icp_at(pump, level):
    """Mean of source and sink at a VCTRL level, interpolated between the swept points."""
    mean = (pump["source"] + pump["sink"]) / 2
    return float(np.interp(level, blocks.VCTRL_LEVELS, mean))


def loop_cases(ring, pump, spread, rspread, cspread):
    """Loops at VCTRL 0.28 and 0.42 V with Icp at its spread, for one ratio."""
    ratio, target = ring["ratio"], ring["target"]
    kvco = dict(zip(blocks.VCTRL_LEVELS, blocks.kvco_per_volt(ring["freqs"])))
    cases = []
    for level in WINDOW_LEVELS:
        k = kvco[level] if level in kvco else float(np.interp(level, blocks.VCTRL_LEVELS,
                                                             list(kvco.values())))
        for factor in (1 - spread, 1 + spread):
            cases.append(pll.Loop(icp_at(pump, level) * factor, k * target, ratio, rspread, cspread))
    return cases


def isf_and_points(data, times, period, charge, vdd, stop=np.inf):
    """Sensitivity h (s per C) at each kick phase, and the bias points of one quiet cycle.
    Edges after stop (the supply step) are left out."""
    t = data["time"]
    series = [measure.crossings(t, data[node], vdd / 2, edge)
              for node in ("r0", "r8") for edge in ("rise", "fall")]
    series = [s[(s > blocks.SETTLE) & (s < stop)] for s in series]
    shifts, residual = noise.kick_shifts(series, times, period)
    phases = noise.kick_phases(series[0], times, period)
    quiet = series[0][series[0] < times[0]]
    if quiet.size < 2:
        raise measure.MeasureError("no whole cycle before the first kick")
    start = quiet[-2]
    point_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    at = start + point_phases * (quiet[-1] - start)
    points = [(float(np.interp(x, t, data["r8"])), float(np.interp(x, t, data["r0"]))) for x in at]
    return phases, shifts / charge, residual, point_phases, points


def spectrum_at(f_source, amplitude, offsets):
    """Power spectrum interpolated in log-log onto the offsets."""
    return np.exp(np.interp(np.log(offsets), np.log(f_source), np.log(np.asarray(amplitude) ** 2)))


def main():
    # normal priority: niced beside the loop and ring benches, the tt bench took 38 minutes of wall
    # time for 16 CPU-minutes in the clean-clone sign-off run of 0bfb18a
    corner = spice.corner_from_env("model")
    folder = Path(corner["folder"])
    folder.mkdir(parents=True, exist_ok=True)
    rspread, cspread = corner_spread(corner)
    vdd = corner["vdd"]
    # at most two runs at once, because every bench starts at every corner together in sign-off
    workers = max(1, min(2, int(os.environ.get("ECPLL_JOBS", "2"))))
    figures, cpu = {}, {}

    with ProcessPoolExecutor(max_workers=workers) as pool:
        # ring: the band nearest each target, f at VCTRL 0.28, 0.35 and 0.42 V
        f0, f31, cpu["ring_ends"] = blocks.end_codes(corner, folder / "ring", pool)
        log(f"VMID: code 0 at {f0 / 1e6:.1f} MHz, code 31 at {f31 / 1e6:.1f} MHz")
        targets = {name: target for name, (_, target) in TARGETS.items()}
        picked, cpu["ring_fits"] = blocks.nearest_band(corner, folder / "ring", pool, targets, f0, f31)
        rings = {}
        for name, (ratio, target) in TARGETS.items():
            rings[name] = dict(picked[name], ratio=ratio, target=target,
                               vlock=blocks.lock_voltage(picked[name]["freqs"], target))
            log(f"{name}: band {rings[name]['code']}, f = " +
                ", ".join(f"{f / 1e6:.1f}" for f in rings[name]["freqs"]) +
                f" MHz, lock at {rings[name]['vlock']:.3f} V")

        # pump at the register codes, detector reset pulse, and at tt the ISF run
        fast = rings["4g5"]
        codes = sorted(set(registers.ICP_CODE.values()))
        pump_jobs = {code: pool.submit(blocks.pump_job, (corner, folder / f"pump{code:02d}", code,
                                                         fast["vlock"])) for code in codes}
        noise_run = corner["name"] in NOISE_CORNERS
        if noise_run:
            isf_job = pool.submit(blocks.isf_run, corner, folder / "isf", fast["code"], fast["vlock"],
                                  1 / fast["target"], KICKS, KICK_CHARGE_C, KICK_SPACING)
        pfd_job = pool.submit(blocks.reset_pulse, corner, folder / "pfd")
        pumps = {code: job.result() for code, job in pump_jobs.items()}
        widths, cpu["pfd"] = pfd_job.result()
        for code, pump in pumps.items():
            cpu[f"pump{code:02d}"] = pump["cpu"]
        if noise_run:
            data, kick_times, windows, cpu["isf"] = isf_job.result()
            phases, h, residual, point_phases, points = isf_and_points(
                data, kick_times, 1 / fast["target"], KICK_CHARGE_C, vdd, windows["before"][1])
            pushing = blocks.supply_pushing(data, windows, vdd)
            log(f"supply pushing {pushing * 10e-3 * 100:.3f} % per 10 mV")
            log(f"ISF from {KICKS} kicks of {KICK_CHARGE_C * 1e15:.0f} fC, fit residual "
                f"{residual * 1e12:.2f} ps, shifts {h.min() * KICK_CHARGE_C * 1e12:.2f} to "
                f"{h.max() * KICK_CHARGE_C * 1e12:.2f} ps")
            ring_noise_job = pool.submit(blocks.ring_noise_run, corner, folder / "ringnoise",
                                         fast["code"], fast["vlock"], points)
            filter_job = pool.submit(blocks.filter_noise, corner, folder / "filter")
            ring_noise, cpu["ring_noise"] = ring_noise_job.result()
            filter_f, filter_a, cpu["filter"] = filter_job.result()

    if not noise_run:
        h = phases = point_phases = ring_noise = filter_f = filter_a = pushing = None
    figures.update(model_figures(rings, pumps, widths, rspread, cspread, folder, noise_run,
                                 (h, phases, point_phases, ring_noise, filter_f, filter_a,
                                  pushing)))

    cpu["model"] = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    for run, value in cpu.items():
        figures[f"cpu_{run}_s"] = value
    figures["cpu_s"] = sum(cpu.values())

    try:
        print("\n".join(measure.figure_lines(figures, ".6g")))
    except measure.MeasureError as exc:
        log(str(exc))
        return 1
    return 0


def model_figures(rings, pumps, widths, rspread, cspread, folder, noise_run, noise_inputs):
    """Every model figure from the block results."""
    figures = {}
    fast = rings["4g5"]
    # loop gain, bandwidth and peaking with the register block's codes
    overlap = float(np.mean(widths))
    bandwidths, peakings, locks = [], [], []
    lows = {}
    for name, ring in rings.items():
        code = registers.ICP_CODE[ring["ratio"]]
        pump = pumps[code]
        mean = (pump["seeds_up"] + pump["seeds_dn"]) / 2
        sigma = float(np.std(mean, ddof=1) / np.mean(mean))
        cases = loop_cases(ring, pump, SPREAD_SIGMAS * sigma, rspread, cspread)
        gains = [c.gain_vs_nominal for c in cases]
        bandwidths += [pll.bandwidth_hz(c) for c in cases]
        peakings += [pll.peaking_db(c) for c in cases]
        kvco = blocks.kvco_per_volt(ring["freqs"])
        figures[f"band_{name}"] = ring["code"]
        figures[f"vlock_{name}_v"] = ring["vlock"]
        figures[f"step_{name}_pct"] = ring["step_pct"]
        for level, value in zip(blocks.VCTRL_LEVELS, kvco):
            figures[f"kvco_per_v_{name}_{round(level * 100):03d}"] = value
        figures[f"icp_code_n{ring['ratio']}"] = code
        for level in WINDOW_LEVELS:
            figures[f"icp_n{ring['ratio']}_{round(level * 100):03d}_ua"] = icp_at(pump, level) * 1e6
        figures[f"gain_n{ring['ratio']}_min"] = min(gains)
        figures[f"gain_n{ring['ratio']}_max"] = max(gains)
        figures[f"icp_sigma_n{ring['ratio']}_pct"] = sigma * 100

        # lock time at the low end of the gain
        low = min(cases, key=lambda c: c.gain)
        total, parts = lock.lock_time(low, ring["step_pct"], PERR_WINDOW_S - overlap)
        lows[ring["ratio"]] = (low, parts["error"])
        locks.append(total)
        figures[f"lock_n{ring['ratio']}_us"] = total * 1e6
        figures[f"release_n{ring['ratio']}_us"] = parts["phase_lock"] * 1e6
        figures[f"release_error_n{ring['ratio']}_pct"] = parts["error"] * 100

    # pump mismatch at the 4.5 GHz lock point: systematic plus three sigma of the seeds
    pump = pumps[registers.ICP_CODE[fast["ratio"]]]
    icp_lock = float(np.interp(fast["vlock"], blocks.VCTRL_LEVELS, (pump["source"] + pump["sink"]) / 2))
    systematic = float(np.interp(fast["vlock"], blocks.VCTRL_LEVELS,
                                 (pump["source"] - pump["sink"]))) / icp_lock
    random = float(np.std(pump["seeds_up"] - pump["seeds_dn"], ddof=1) / icp_lock)
    kvco_lock = float(np.polyval(np.polyder(np.polyfit(blocks.VCTRL_LEVELS, fast["freqs"], 2)),
                                 fast["vlock"]))
    lock_loop = pll.Loop(icp_lock, kvco_lock, fast["ratio"], rspread, cspread)
    worst = abs(systematic) + SPREAD_SIGMAS * random
    figures["updn_systematic_pct"] = systematic * 100
    figures["updn_sigma_pct"] = random * 100
    figures["reset_pulse_ps"] = overlap * 1e12
    figures["static_offset_ps"] = abs(noise.static_offset(worst, overlap)) * 1e12
    figures["static_offset_sigma_ps"] = abs(noise.static_offset(random, overlap)) * 1e12
    figures["spur_dbc"] = noise.reference_spur_dbc(worst, overlap, lock_loop)

    figures["bw_min_mhz"] = min(bandwidths) / 1e6
    figures["bw_max_mhz"] = max(bandwidths) / 1e6
    figures["peaking_db"] = max(peakings)
    figures["lock_us"] = max(locks) * 1e6
    figures["gain_min"] = min(figures[f"gain_n{r}_min"] for r, _ in TARGETS.values())
    figures["gain_max"] = max(figures[f"gain_n{r}_max"] for r, _ in TARGETS.values())

    if noise_run:
        h, phases, point_phases, ring_noise, filter_f, filter_a, pushing = noise_inputs
        spectra = budget(lock_loop, h, phases, point_phases, ring_noise, pump, overlap,
                         filter_f, filter_a)
        for source, psd in spectra.items():
            figures[f"jitter_{source}_ps"] = noise.rms_jitter(OFFSETS, psd, *JITTER_BAND) * 1e12
        total = sum(spectra.values())
        figures["jitter_ps"] = noise.rms_jitter(OFFSETS, total, *JITTER_BAND) * 1e12
        figures["bias_noise_1mhz_nv"] = float(np.interp(np.log(1e6), np.log(ring_noise["f"]),
                                                        ring_noise["bias"])) * 1e9
        figures["bias_part_p_per_v"] = ring_noise["gains"]["part_p"]
        figures["bias_part_n_per_v"] = ring_noise["gains"]["part_n"]

        # supply noise is outside the jitter figure: jitter per nV/rtHz of white supply noise
        supply = noise.supply_psd(OFFSETS, pushing, SUPPLY_NOISE_V, lock_loop)
        figures["pushing_pct_per_10mv"] = pushing * 10e-3 * 100
        figures["jitter_supply_ps_per_nv"] = noise.rms_jitter(OFFSETS, supply, *JITTER_BAND) * 1e12
        figures["pn_1mhz_dbc"] = float(noise.dbc_per_hz(np.interp(1e6, OFFSETS, total), CLKOUT_HZ))
        np.savez(folder / "model_noise.npz", offsets=OFFSETS, clkout_hz=CLKOUT_HZ,
                 **{name: psd for name, psd in spectra.items()})
        log("jitter is an estimate from simulated sensitivities and device noise: ngspice devices "
            "are silent in transient, so no random jitter was simulated")
    else:
        log("no noise budget at this corner: jitter is judged at tt")

    release_loop, error = lows[fast["ratio"]]
    _, _, pulse_widths = lock.release(release_loop, error, PERR_WINDOW_S - overlap)
    np.savez(folder / "model_lock.npz", widths=pulse_widths, tref=release_loop.tref,
             threshold=PERR_WINDOW_S - overlap, error=error,
             startup=lock.STARTUP_S + lock.search_time() + lock.neighbour_time())

    return figures


def budget(loop, h, phases, point_phases, ring_noise, pump, overlap, filter_f, filter_a):
    """Time-error spectra at the output by source, loop closed."""
    f = ring_noise["f"]
    white, flicker = zip(*(noise.split_flicker(f, row) for row in ring_noise["stage"]))
    ring_free = noise.ring_free_psd(OFFSETS, phases, h, point_phases, np.array(white),
                                    np.array(flicker), STAGES)

    # both bias lines through one output, referred to VCTRL
    bias_v = spectrum_at(f, ring_noise["bias"], OFFSETS)
    kvco_per_v = loop.kvco_hz_per_v / (loop.ratio * loop.fref_hz)
    bias_free = noise.vctrl_noise_psd(OFFSETS, bias_v, kvco_per_v)

    # the pump's noise reaches VCTRL only while both switches conduct
    pump_i = noise.gated_current_psd(OFFSETS, pump["noise_f"], pump["noise_a"], overlap,
                                     loop.fref_hz)
    filter_i = spectrum_at(filter_f, filter_a, OFFSETS)
    return dict(ring=noise.closed_ring(OFFSETS, ring_free, loop),
                bias=noise.closed_ring(OFFSETS, bias_free, loop),
                pump=noise.current_noise_psd(OFFSETS, pump_i, loop),
                filter=noise.current_noise_psd(OFFSETS, filter_i, loop),
                reference=noise.reference_psd(OFFSETS, loop))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, noise.NoiseError, lock.LockError,
            pll.ModelError, OSError, ValueError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
