#!/usr/bin/env python3
"""Closed-loop bench: block runs at the corner, the settling run and a transistor run of ten REF
cycles after a phase step."""

import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import registers  # noqa: E402
import spice  # noqa: E402
from decks import (RING_PREFIX, band_bits, corner_spread, icp_bits, nsel_bits,  # noqa: E402
                   ring_ic)
import decks  # noqa: E402

REF_PERIOD = 10e-9
RATIO = 5
FNOM = RATIO / REF_PERIOD
VMID = 0.35
VLOW, VHIGH = 0.20, 0.50

# Loop gain Icp*R*Kvco/N against its nominal 40 uA * 11 k * 150 MHz/V / 4. IREF scales with
# 1/rspread, so Icp*R does not move with the resistor spread.
ICP_NOMINAL = 40e-6
KVCO_NOMINAL = 150e6
ICP_CODE = registers.ICP_CODE[RATIO]
ICP_STEP = registers.ICP_STEP_A

T_RELEASE = 2e-9

# The reference source ramps over 200 ps into the bench's two-inverter driver, which gives
# the detector a real edge. With 20 ps ramps the ten-cycle runs at ff stopped on the driver's
# edge at a 2 ps step limit; the ramp's corners now lie well away from its switching.
REF_RAMP = 200e-12

# Largest steps. Above these, ngspice with the OSDI BSIM-CMG model aborts with "timestep
# too small" on switching edges; the edges are faster at ff.
# The ring's block runs and the ten-cycle runs take 3 ps at tt and ss, as the ring bench does
# (its band frequencies agree within 0.02 % at 2 and 3 ps there): at tt the stepped ten-cycle
# run at 3 ps against 2 ps put every FB edge within 1.5 ps, every CLKOUT edge within 2.2 ps,
# VCTRL within 0.11 mV and each block's power within 0.8 % (0.1 % for the ring), in 0.78 of
# the CPU time. At ff the ring's own edges hold the step near 2 ps whatever the limit, so ff
# keeps 2 ps. A ring or ten-cycle run that stops is run once more at RETRY_STEP (2 ps at tt
# and ss) or FALLBACK_STEP (ff).
# The settling run holds no ring, so between the detector's edges its step can grow: with
# chgtol 1e-16 in its deck it runs at 10 ps at every corner (200 ns at ff: every REF and FB
# edge within 0.09 ps and VCTRL within 5 uV of a 3 ps run, in 0.54 of its CPU time; 20 ps
# stopped after 156 ns, 30 ps on the first REF edge). A settling run that stops is run once
# more at SETTLE_FALLBACK, the step that ff took before.
RING_STEP = {"tt": "3p", "ss": "3p"}
TEN_STEP = {"tt": "3p", "ss": "3p"}
RETRY_STEP = {"tt": "2p", "ss": "2p"}
FALLBACK_STEP = "1p"
SETTLE_STEP = "10p"
SETTLE_FALLBACK = "3p"

TEN_CYCLE_CORNERS = ("tt", "ss", "ff")
STEP = 1e-9
SETTLE_STOP = 1.2e-6

# One transistor run: DRIFT_CYCLES REF cycles from the preset, on which the preset's own drift
# is measured, then the 1 ns step and TEN_CYCLES cycles after it. Its folder and CPU figure
# carry the cycle count (step10). Three cycles before the step are the fewest that leave the
# drift fit (an offset and two free responses) a residual. Against a run without the step the
# extrapolated drift was within 5.1, 12.9 and 0.56 ps over the ten cycles at tt, ss and ff
# (loop notes).
DRIFT_CYCLES = 3
TEN_CYCLES = 10
STEP_CYCLE = DRIFT_CYCLES
TEN_RUN = f"step{TEN_CYCLES}"
# the run ends 2 ns after its last REF edge, which holds that edge's FB edge and pump pulse
TEN_TAIL = 2e-9

# The pre-run only has to hold the first feedback edge after the release (2.3 ns after it at tt).
PRERUN_STOP = T_RELEASE + 1.5 * RATIO / FNOM

# Model comparison windows. The settling run holds 1.2 us, not the 2 us planned, because a
# longer run does not fit the bench's CPU budget.
SETTLE_WINDOW = 1.2e-6
TEN_WINDOW = TEN_CYCLES * REF_PERIOD


# Processes at once by corner. The ff runs are the longest chain of CI, so at ff no run is
# niced and the settling run starts beside the pre-run; at tt and ss every run is niced, and
# the settling run starts beside the ten-cycle run.
JOBS = {"tt": 3, "ss": 3, "ff": 3}
OWN_PROCESS_CORNERS = ("ff",)
NICE = 10


def retry_step(corner):
    return RETRY_STEP.get(corner["name"], FALLBACK_STEP)


def progress(text):
    decks.progress("loop", text)


def run_deck(name, values, folder, corner, fallback=None):
    return decks.run_deck("loop", BENCH / name, values, folder, corner, fallback)


def ring_run(corner, folder, band, vctrl_pwl, stop, release=T_RELEASE):
    values = dict(band_bits(band), **nsel_bits(RATIO), T_RELEASE=release, VCTRL_PWL=vctrl_pwl,
                  TSTOP=stop, TMAX=RING_STEP.get(corner["name"], "2p"),
                  RING_IC=ring_ic(RING_PREFIX, corner["vdd"]))
    _, cpu = run_deck("loop_ring.sp", values, folder, corner, retry_step(corner))
    data = measure.read_wrdata(Path(folder) / "ring.txt", ["ckr", "fb", "vctrl", "iddr"])
    return data, cpu


def window_frequency(data, vdd, start, stop):
    t, v = data["time"], data["ckr"]
    edges = measure.crossings(t, v, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise measure.MeasureError(f"fewer than two periods between {start:.2e} and {stop:.2e} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_frequency(job):
    corner, folder, band, stop = job
    data, cpu = ring_run(corner, folder, band, f"0 {VMID} {stop} {VMID}", stop)
    return window_frequency(data, corner["vdd"], 2e-9, stop), cpu


def fit_band(job):
    """f(VCTRL) through VLOW, VMID and VHIGH at one band, as a quadratic about VMID."""
    corner, folder, band = job
    hold = 8e-9
    points = [VLOW, VMID, VHIGH]
    pwl = []
    for k, v in enumerate(points):
        pwl += [f"{k * hold + (20e-12 if k else 0):.4g}", f"{v}", f"{(k + 1) * hold:.4g}", f"{v}"]
    data, cpu = ring_run(corner, folder, band, " ".join(pwl), len(points) * hold)
    freqs = [window_frequency(data, corner["vdd"], k * hold + 2e-9, (k + 1) * hold)
             for k in range(len(points))]
    coeff = np.polyfit(np.array(points) - VMID, freqs, 2)[::-1]
    return coeff, freqs, cpu


def pick_band(corner, folder, pool):
    """The band nearest FNOM at VMID. The end codes are run first; a ring's period grows about
    linearly with its bank capacitance, so 1/f is interpolated to the likely code, which is
    fitted with its two neighbours, and the nearest of the three is kept."""
    ends = list(pool.map(band_frequency, [(corner, Path(folder) / "band00", 0, 12e-9),
                                          (corner, Path(folder) / "band31", 31, 30e-9)]))
    (f0, cpu0), (f31, cpu31) = ends
    guess = 31 * (1 / FNOM - 1 / f0) / (1 / f31 - 1 / f0)
    centre = int(min(30, max(1, round(guess))))
    codes = [centre - 1, centre, centre + 1]
    fits = list(pool.map(fit_band, [(corner, Path(folder) / f"fit{c:02d}", c) for c in codes]))
    best = min(range(3), key=lambda k: abs(fits[k][1][1] - FNOM))
    cpu = {"band00": cpu0, "band31": cpu31, **{f"fit{k + 1}": f[2] for k, f in enumerate(fits)}}
    table = {0: f0, 31: f31, **{c: f[1][1] for c, f in zip(codes, fits)}}
    return codes[best], fits[best][0], fits[best][1], table, cpu


def lock_voltage(coeff):
    a0, a1, a2 = coeff
    roots = np.roots([a2, a1, a0 - FNOM]).real + VMID
    roots = roots[(roots >= VLOW - 0.05) & (roots <= VHIGH + 0.05)]
    if roots.size == 0:
        raise measure.MeasureError(f"no VCTRL between {VLOW} and {VHIGH} V gives {FNOM / 1e6:.0f} MHz")
    return float(roots[np.argmin(np.abs(roots - VMID))])


def loop_gain_ratio(icp_code, kvco):
    """Icp*Kvco/N with the code's nominal Icp, against the nominal loop gain."""
    return (icp_code * ICP_STEP * kvco / RATIO) / (ICP_NOMINAL * KVCO_NOMINAL / 4)


def settle_values(coeff, vlock, icp, corner_name):
    # feedback edges are preset at 5 ns + k*10 ns; the reference comes 1 ns later
    return dict(icp_bits(icp), A0=f"{coeff[0]:.6e}", A1=f"{coeff[1]:.6e}", A2=f"{coeff[2]:.6e}",
                FNOM=f"{FNOM:.6e}", N=RATIO, THETA0=f"{5e-9 * FNOM:.6f}",
                REF_DELAY=f"{5e-9 + STEP - 10e-12:.6e}", VLOCK=f"{vlock:.5f}",
                TSTOP=f"{SETTLE_STOP:.3e}", TMAX=SETTLE_STEP)


def ref_pwl(first_edge, cycles, step_at=None):
    """Reference rising edges every 10 ns from first_edge, ramps of REF_RAMP into the driver,
    and a 1 ns late step from cycle step_at on."""
    points = [(0.0, 0.0)]
    half = REF_RAMP / 2
    for k in range(cycles + 2):
        t = first_edge + k * REF_PERIOD
        if step_at is not None and k >= step_at:
            t += STEP
        points += [(t - half, 0.0), (t + half, 1.0), (t + REF_PERIOD / 2 - half, 1.0),
                   (t + REF_PERIOD / 2 + half, 0.0)]
    points = [p for p in points if p[0] >= 0]
    return " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in points)


def ten_values(band, icp, vlock, first_edge, step, vdd, corner_name):
    cycles = DRIFT_CYCLES + TEN_CYCLES
    stop = first_edge + cycles * REF_PERIOD + STEP + TEN_TAIL
    return dict(band_bits(band), **nsel_bits(RATIO), **icp_bits(icp), VLOCK=f"{vlock:.5f}",
                REF_PWL=ref_pwl(first_edge, cycles, STEP_CYCLE if step else None),
                T_RELEASE=T_RELEASE, TSTOP=f"{stop:.4e}", TMAX=TEN_STEP.get(corner_name, "2p"),
                RING_IC=ring_ic("xa." + RING_PREFIX, vdd))


def ring_cycles_per_reference(ref_edges, ck_edges):
    """Ring cycles in each reference period. In lock a ring edge sits at each reference edge,
    so the periods are moved by half a ring period to keep those edges off the boundaries."""
    ck = np.asarray(ck_edges, dtype=float)
    if ck.size < 2:
        raise measure.MeasureError("fewer than two ring edges")
    half = 0.5 * float(np.median(np.diff(ck)))
    return measure.count_per_cycle(np.asarray(ref_edges, dtype=float) + half, ck)


def count_boundaries(ref_edges, step_cycle=STEP_CYCLE, step=STEP):
    """REF edges for the ring count, those from the step on moved back by half the step.

    After the step the ring's edges move from the unstepped REF edge toward the late one, so
    boundaries half a ring period away from the middle of that path stay clear of them."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or not 0 < step_cycle < ref.size:
        raise measure.MeasureError(f"{ref.size} REF edges, the step at edge {step_cycle}")
    out = ref.copy()
    out[step_cycle:] -= step / 2
    return out


def ten_cycle_verdict(counts_ref, counts_fb, dvctrl, fb_shift, ratio=RATIO):
    """Count and correction sign of the ten-cycle run.

    counts_ref: ring cycles in each REF period; counts_fb: ring cycles between successive FB
    edges; dvctrl, fb_shift: mean VCTRL after the step and the last FB edge, each less the
    preset's drift. A late REF must slow the ring, so VCTRL falls and the edges move later."""
    counts_ref = np.asarray(counts_ref)
    counts_fb = np.asarray(counts_fb)
    if counts_ref.size == 0 or counts_fb.size == 0:
        raise measure.MeasureError("no whole cycle to count")
    if not (np.isfinite(dvctrl) and np.isfinite(fb_shift)):
        raise measure.MeasureError("correction is not a finite number")
    count_ok = bool(np.all(counts_ref == ratio) and np.all(counts_fb == ratio))
    sign_ok = bool(dvctrl < 0 and fb_shift > 0)
    return count_ok, sign_ok


def band_preset(corner, folder, pool):
    """Band, fit, lock voltage and Kvco from the ring block runs at the corner, with the
    register block's pump code for the ratio."""
    band, coeff, freqs, searched, cpu = pick_band(corner, Path(folder) / "bands", pool)
    vlock = lock_voltage(coeff)
    kvco = coeff[1] + 2 * coeff[2] * (vlock - VMID)
    return dict(band=band, coeff=coeff, freqs=freqs, searched=searched, vlock=vlock, kvco=kvco,
                icp=ICP_CODE, cpu=cpu)


def prerun(job):
    """First feedback edge after the divider's release, at the lock voltage."""
    corner, folder, band, vlock = job
    pre, cpu = ring_run(corner, folder, band, f"0 {vlock:.5f} {PRERUN_STOP:.4g} {vlock:.5f}", PRERUN_STOP)
    fb_pre = edges(pre, "fb", corner["vdd"])
    if fb_pre.size < 1:
        raise measure.MeasureError("the divider gave no feedback edge in the pre-run")
    return float(fb_pre[0]), cpu


def preset_from_block_runs(corner, folder, pool):
    """Band preset and the first feedback edge of the pre-run."""
    preset = band_preset(corner, folder, pool)
    first_edge, cpu = prerun((corner, Path(folder) / "prerun", preset["band"], preset["vlock"]))
    preset["cpu"]["prerun"] = cpu
    return dict(preset, first_edge=first_edge)


def model_deviation(times, measured, response):
    """Largest deviation from the model's response, in percent of the step."""
    return measure.step_deviation_pct(times, measured, response(times), STEP)


def model_response(preset, rspread, cspread):
    """The loop model's phase step response at the preset, as a function of time.

    IREF is 10 uA/rspread, so the pump current of the register code moves with 1/rspread."""
    import pll

    icp = preset["icp"] * ICP_STEP / rspread

    def response(times):
        out = pll.phase_step_response(np.asarray(times, dtype=float), STEP, icp, preset["kvco"],
                                      RATIO, rspread=rspread, cspread=cspread, fref_hz=1 / REF_PERIOD)
        return np.asarray(out, dtype=float)
    return response


def drift_shapes(preset, rspread, cspread):
    """The loop model's free responses at the preset, as functions of the time from the first
    REF edge: the detector error (REF less FB, s) after REF is moved 1 s late, and after the
    ring runs fast by a unit fraction of f."""
    import pll

    icp = preset["icp"] * ICP_STEP / rspread
    loop = pll.Loop(icp, preset["kvco"], RATIO, rspread, cspread, 1 / REF_PERIOD)

    def kick(times):
        out = pll.phase_step_response(np.asarray(times, dtype=float), 1.0, icp, preset["kvco"],
                                      RATIO, rspread=rspread, cspread=cspread, fref_hz=1 / REF_PERIOD)
        return np.asarray(out, dtype=float)

    def offset(times):
        return np.asarray(pll.ramp_response(np.asarray(times, dtype=float), 1.0, 0.0, loop), dtype=float)
    return kick, offset


def fit_drift(times, errors, shapes):
    """Least-squares fit of errors to a constant plus a multiple of each shape.

    Returns the coefficients (constant first) and the rms residual. The fit needs one sample
    more than it has coefficients, so that the residual says something."""
    t = np.asarray(times, dtype=float)
    y = np.asarray(errors, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise measure.MeasureError(f"{t.size} times and {y.size} errors for the drift fit")
    columns = [np.ones_like(t)] + [np.asarray(shape(t), dtype=float) for shape in shapes]
    if t.size <= len(columns):
        raise measure.MeasureError(f"{t.size} samples before the step, at least {len(columns) + 1} needed")
    x = np.column_stack(columns)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("the drift samples or shapes hold NaN or infinite values")
    # the shapes differ in scale by orders of magnitude, so each column is scaled to 1 first
    scale = np.max(np.abs(x), axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(x / scale) < len(columns):
        raise measure.MeasureError("the drift shapes cannot be told apart over the samples")
    coeff = np.linalg.lstsq(x / scale, y, rcond=None)[0] / scale
    residual = float(np.sqrt(np.mean((x @ coeff - y) ** 2)))
    return coeff, residual


def remove_drift(ref_edges, fb_edges, shapes, step_cycle=STEP_CYCLE, step=STEP):
    """Step response of a run that holds step_cycle REF cycles before the step.

    The detector errors at REF edges 0 to step_cycle, taken against the unstepped edges, are the
    preset's own drift: the FB edge of the step's cycle comes before the late REF edge, so the
    step has not moved it yet. They are fitted with an offset and the loop's free responses
    (shapes), and the fit, extrapolated over the run, is taken from every detector error."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or not 0 < step_cycle < ref.size - 2:
        raise measure.MeasureError(f"{ref.size} REF edges, the step at edge {step_cycle}")
    unstepped = ref.copy()
    unstepped[step_cycle:] -= step
    errors = measure.detector_errors(ref, fb_edges)
    free = errors.copy()
    free[step_cycle:] -= step
    times = unstepped - unstepped[0]
    coeff, residual = fit_drift(times[:step_cycle + 1], free[:step_cycle + 1], shapes)
    drift = coeff[0] + sum(c * np.asarray(shape(times), dtype=float) for c, shape in zip(coeff[1:], shapes))
    return dict(unstepped=unstepped, errors=errors, drift=drift, response=errors - drift,
                coeff=coeff, residual=residual)


def cycle_means(t, v, bounds):
    """Time average of v between each pair of successive bounds."""
    bounds = np.asarray(bounds, dtype=float)
    if bounds.size < 2 or np.any(np.diff(bounds) <= 0) or bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise measure.MeasureError("cycle bounds are not increasing inside the run")
    out = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (t > start) & (t < stop)
        tw = np.concatenate(([start], t[inside], [stop]))
        vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
        out.append(np.trapezoid(vw, tw) / (stop - start))
    return np.array(out)


def vctrl_drift(t, vctrl, removal, kvco_per_v, step_cycle=STEP_CYCLE):
    """VCTRL of the run as it would be without the step, one value for each unstepped REF cycle.

    The drift's FB period gives the ring's frequency in each cycle, and Kvco the VCTRL change
    that goes with it. The level is the mean VCTRL of the cycles before the step less that
    change."""
    if not (np.isfinite(kvco_per_v) and kvco_per_v > 0):
        raise measure.MeasureError(f"Kvco must be positive, not {kvco_per_v}")
    unstepped = removal["unstepped"]
    fraction = np.diff(removal["drift"]) / np.diff(unstepped)
    change = fraction / kvco_per_v
    means = cycle_means(t, vctrl, unstepped[:step_cycle + 1])
    return float(np.mean(means - change[:step_cycle])) + change


def vctrl_difference(t, vctrl, removal, kvco_per_v, start, step_cycle=STEP_CYCLE):
    """Mean and last value of VCTRL less its drift, from start to the end of the run."""
    level = vctrl_drift(t, vctrl, removal, kvco_per_v, step_cycle)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"no samples after {start:.3e} s")
    tw = t[keep]
    cycle = np.clip(np.searchsorted(removal["unstepped"], tw, side="right") - 1, 0, level.size - 1)
    difference = vctrl[keep] - level[cycle]
    return float(np.trapezoid(difference, tw) / (tw[-1] - tw[0])), float(difference[-1])


def settle_model_error(corner, settle, response):
    """Settling run against the model."""
    ref = edges(settle, "ref", corner["vdd"])
    error = measure.detector_errors(ref, edges(settle, "fb", corner["vdd"]))
    times, error = measure.step_response_at_edges(ref, error, SETTLE_WINDOW)
    return model_deviation(times, error, response)


def ten_cycle_figures(run, vdd, preset, shapes, response):
    """Drift removal, correction and model comparison of the ten-cycle run."""
    ref, fb = edges(run, "ref", vdd), edges(run, "fb", vdd)
    removal = remove_drift(ref, fb, shapes)
    last = ref.size - 1
    fb_shift = STEP - float(removal["response"][last])
    dv, dv_end = vctrl_difference(run["time"], run["vctrl"], removal, preset["kvco"] / FNOM,
                                  ref[STEP_CYCLE])
    times, measured = measure.step_response_at_edges(ref[STEP_CYCLE:], removal["response"][STEP_CYCLE:],
                                                     TEN_WINDOW)
    drift = removal["drift"]
    figures = dict(ten_dvctrl_mean_mv=dv * 1e3, ten_dvctrl_end_mv=dv_end * 1e3,
                   ten_fb_shift_ps=fb_shift * 1e12,
                   ten_drift_fit_rms_ps=removal["residual"] * 1e12,
                   ten_drift_change_ps=(drift[last] - drift[STEP_CYCLE]) * 1e12,
                   ten_drift_freq_ppm=removal["coeff"][2] * 1e6,
                   model_error_ten_pct=model_deviation(times, measured, response))
    return figures, removal, dv, fb_shift


def _job(args):
    name, values, folder, corner = args[:4]
    _, cpu = run_deck(name, values, folder, corner, *args[4:])
    return cpu


def edges(data, name, vdd):
    return measure.crossings(data["time"], data[name], vdd / 2, "rise")


def job_count(name):
    if "ECPLL_JOBS" in os.environ:
        return max(1, int(os.environ["ECPLL_JOBS"]))
    return JOBS.get(name, 2)


def simulate(corner, folder):
    """Every run of the bench at the corner. Returns the preset and the CPU seconds by run."""
    name, vdd = corner["name"], corner["vdd"]
    jobs = job_count(name)
    own = name in OWN_PROCESS_CORNERS and name in TEN_CYCLE_CORNERS and jobs >= 3
    pool = ProcessPoolExecutor(max_workers=jobs, initializer=os.nice, initargs=(0 if own else NICE,))
    with pool:
        preset = band_preset(corner, folder, pool)
        cpu = dict(preset["cpu"])

        # the settling run needs no feedback edge time, so at ff it starts beside the pre-run
        settle = ("loop_settle.sp", settle_values(preset["coeff"], preset["vlock"], preset["icp"], name),
                  folder / "settle", corner, SETTLE_FALLBACK)
        pre = pool.submit(prerun, (corner, folder / "prerun", preset["band"], preset["vlock"]))
        settle_run = pool.submit(_job, settle) if own else None
        first_edge, cpu["prerun"] = pre.result()
        preset["first_edge"] = first_edge

        runs = [] if own else [settle]
        if name in TEN_CYCLE_CORNERS:
            # longest first
            runs.insert(0, ("loop_ten.sp", ten_values(preset["band"], preset["icp"], preset["vlock"],
                                                      first_edge, True, vdd, name),
                            folder / TEN_RUN, corner, retry_step(corner)))
        for job, used in zip(runs, pool.map(_job, runs)):
            cpu[job[2].name] = used
        if own:
            cpu["settle"] = settle_run.result()

    # kept for --report
    kept = {k: v for k, v in preset.items() if k not in ("searched", "cpu")}
    (folder / "preset.json").write_text(json.dumps(dict(
        kept, cpu=cpu, coeff=[float(c) for c in preset["coeff"]],
        searched={str(k): v for k, v in preset["searched"].items()}), indent=1))
    return preset, cpu


def evaluate(corner, folder, preset):
    """Figures from the settling and ten-cycle runs in the corner's folder."""
    name, vdd = corner["name"], corner["vdd"]
    figures = {}

    # settling run: phase error at the detector inputs
    settle = measure.read_wrdata(folder / "settle" / "settle.txt", ["ref", "fb", "vctrl", "perr"])
    ref_e, fb_e = edges(settle, "ref", vdd), edges(settle, "fb", vdd)
    settle_locked, settle_worst = measure.lock_decision(ref_e, fb_e)
    first_error = measure.phase_errors(ref_e[:2], fb_e)[0]
    counts = []
    run = None

    if name in TEN_CYCLE_CORNERS:
        # ten-cycle run: ring count and power
        names = ["ref", "fb", "ckr", "vctrl", "clkout", "idda", "iddr", "iddd", "iddc", "iddo"]
        run = measure.read_wrdata(folder / TEN_RUN / "ten.txt", names)
        ref, ck = edges(run, "ref", vdd), edges(run, "ckr", vdd)
        counts = ring_cycles_per_reference(count_boundaries(ref), ck)
        per_fb = measure.count_per_cycle(edges(run, "fb", vdd), ck)

        # power over the cycles before the step, with the loop at its preset
        if ref.size <= STEP_CYCLE:
            raise measure.MeasureError(f"{ref.size} REF edges, the step at edge {STEP_CYCLE}")
        start, stop = ref[0], ref[STEP_CYCLE] - STEP
        power = {}
        for block, column in (("analog", "idda"), ("ring", "iddr"), ("divider", "iddd"),
                              ("combiner", "iddc"), ("outbuf", "iddo")):
            # ngspice gives the current into the source's positive node, so supply draw is negative
            power[block] = measure.average_power(run["time"], -run[column], vdd, start, stop)
        figures["power_mw"] = sum(power.values()) * 1e3
        for block, value in power.items():
            figures[f"power_{block}_mw"] = value * 1e3
    else:
        print(f"no ten-cycle transistor run at {name}, so no lock or power figure", file=sys.stderr)

    figures["settle_locked"] = int(settle_locked)
    figures["settle_worst_error_ps"] = settle_worst * 1e12
    figures["settle_first_error_ps"] = first_error * 1e12
    figures["band"] = preset["band"]
    figures["icp_code"] = preset["icp"]
    figures["loop_gain_ratio"] = loop_gain_ratio(preset["icp"], preset["kvco"])
    figures["vlock_v"] = preset["vlock"]
    figures["kvco_mhz_per_v"] = preset["kvco"] / 1e6
    figures["kvco_per_v"] = preset["kvco"] / FNOM

    # The drift removal takes the loop model's free responses, so the sign, the lock verdict and
    # the model comparison come together. Any failure there is reported after the other figures
    # and fails the bench, so a missing model never shows as lock or as agreement.
    removal = None
    try:
        rspread, cspread = corner_spread(corner)
        response = model_response(preset, rspread, cspread)
        settle_error = settle_model_error(corner, settle, response)
        if run is not None:
            ten, removal, dv, fb_shift = ten_cycle_figures(run, vdd, preset,
                                                           drift_shapes(preset, rspread, cspread), response)
            count_ok, sign_ok = ten_cycle_verdict(counts, per_fb, dv, fb_shift)
            figures["locked"] = int(settle_locked and count_ok and sign_ok)
            figures["ten_count_ok"] = int(count_ok)
            figures["ten_sign_ok"] = int(sign_ok)
            figures.update(ten)
            figures["model_error_pct"] = max(settle_error, ten["model_error_ten_pct"])
        figures["model_error_settle_pct"] = settle_error
        model_failure = None
    except Exception as exc:
        model_failure = f"{type(exc).__name__}: {exc}"

    with open(folder / "loop_summary.txt", "w") as out:
        out.write(f"f at VMID by band {sorted(preset['searched'].items())}\n"
                  f"fit f(0.2,0.35,0.5) = {preset['freqs']}\n")
        out.write(f"ring cycles per REF cycle {list(counts)}\n")
        if removal is not None:
            for label in ("errors", "drift", "response"):
                out.write(f"{label} at each REF edge (ps) {list(np.round(removal[label] * 1e12, 2))}\n")
    return figures, model_failure


def main():
    corner = spice.corner_from_env("loop")
    folder = Path(corner["folder"])
    started = time.time()

    # --report judges the runs already in the corner's folder, without simulating
    if sys.argv[1:] == ["--report"]:
        preset = json.loads((folder / "preset.json").read_text())
        preset["searched"] = {int(k): v for k, v in preset["searched"].items()}
        cpu = preset["cpu"]
    else:
        folder.mkdir(parents=True, exist_ok=True)
        preset, cpu = simulate(corner, folder)
    figures, model_failure = evaluate(corner, folder, preset)
    for run, value in cpu.items():
        figures[f"cpu_{run}_s"] = value
    figures["cpu_s"] = sum(cpu.values())
    if sys.argv[1:] != ["--report"]:
        figures["wall_s"] = time.time() - started

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if model_failure:
        print(f"loop bench failed: no lock verdict or model_error_pct, the drift removal or the model "
              f"comparison did not run ({model_failure})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
