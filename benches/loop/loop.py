#!/usr/bin/env python3
"""Closed-loop bench: block runs at the corner, the settling run and two ten-cycle runs."""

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
STEP_CYCLE = 0
STEP = 1e-9
SETTLE_STOP = 1.2e-6
# Seven REF cycles after the step. A loop-gain error shows in the difference of the two runs
# as a deviation from the model that peaks 7 cycles after the step at tt and ff and 8 to 9 at
# ss (loop model, gain 1.25 against 1); seven cycles hold at least 94 % of that peak at every
# corner. At ff the count, the sign and model_error_ten_pct came out the same from five to ten
# cycles, because the deviation peaked at the fourth. The power window needs five.
TEN_CYCLES = 7
# Model comparison windows. The settling run holds 1.2 us, not the 2 us planned, because a
# longer run does not fit the bench's CPU budget with a ten-cycle pair at every corner.
SETTLE_WINDOW = 1.2e-6
TEN_WINDOW = TEN_CYCLES * REF_PERIOD


# Processes at once by corner. The ff runs are the longest chain of CI, so at ff the
# ten-cycle runs get their own processes and no run is niced; at tt and ss every run is.
# Three at tt and ss as well, so the settling run starts beside the two ten-cycle runs: with
# two, it waited for one of them and ended the clean-clone sign-off run of the CTR DAC
# 17 minutes after the ff chain.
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
    stop = first_edge + (TEN_CYCLES + 0.5) * REF_PERIOD
    return dict(band_bits(band), **nsel_bits(RATIO), **icp_bits(icp), VLOCK=f"{vlock:.5f}",
                REF_PWL=ref_pwl(first_edge, TEN_CYCLES, STEP_CYCLE if step else None),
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


def ten_cycle_verdict(counts_ref, counts_fb, dvctrl, fb_shift, ratio=RATIO):
    """Count and correction sign of the two ten-cycle runs.

    counts_ref: ring cycles in each reference period of the run without the step;
    counts_fb: ring cycles between successive feedback edges of both runs;
    dvctrl, fb_shift: mean VCTRL and last feedback edge of the stepped run less those of the
    other. A late reference must slow the ring, so VCTRL falls and the edges move later."""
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
    pre, cpu = ring_run(corner, folder, band, f"0 {vlock:.5f} 30n {vlock:.5f}", 30e-9)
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


def model_figures(corner, folder, preset, settle, ten, step):
    """Settling run against the model, and the difference of the ten-cycle runs against it."""
    vdd = corner["vdd"]
    response = model_response(preset, *corner_spread(corner))
    figures = {}

    ref = edges(settle, "ref", vdd)
    error = measure.detector_errors(ref, edges(settle, "fb", vdd))
    times, error = measure.step_response_at_edges(ref, error, SETTLE_WINDOW)
    figures["model_error_settle_pct"] = model_deviation(times, error, response)

    if ten is not None:
        ref_ten, ref_step = edges(ten, "ref", vdd), edges(step, "ref", vdd)
        shared = min(ref_ten.size, ref_step.size)
        ref_ten, ref_step = ref_ten[:shared], ref_step[:shared]
        difference = (measure.detector_errors(ref_step, edges(step, "fb", vdd))
                      - measure.detector_errors(ref_ten, edges(ten, "fb", vdd)))
        times, difference = measure.step_response_at_edges(ref_step, difference, TEN_WINDOW)
        figures["model_error_ten_pct"] = model_deviation(times, difference, response)
        figures["model_error_pct"] = max(figures["model_error_settle_pct"],
                                         figures["model_error_ten_pct"])
    return figures


def mean_difference(a, b, start):
    """Time average of a["vctrl"] less b["vctrl"] from start to the end of a."""
    t = a["time"]
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"no samples after {start:.3e} s")
    t = t[keep]
    difference = a["vctrl"][keep] - np.interp(t, b["time"], b["vctrl"])
    return float(np.trapezoid(difference, t) / (t[-1] - t[0]))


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

        # the settling run needs no feedback edge time, so it starts beside the pre-run
        settle = ("loop_settle.sp", settle_values(preset["coeff"], preset["vlock"], preset["icp"], name),
                  folder / "settle", corner, SETTLE_FALLBACK)
        pre = pool.submit(prerun, (corner, folder / "prerun", preset["band"], preset["vlock"]))
        settle_run = pool.submit(_job, settle) if own else None
        first_edge, cpu["prerun"] = pre.result()
        preset["first_edge"] = first_edge

        ten = []
        if name in TEN_CYCLE_CORNERS:
            ten = [("loop_ten.sp", ten_values(preset["band"], preset["icp"], preset["vlock"],
                                              first_edge, step, vdd, name), folder / run, corner,
                    retry_step(corner))
                   for step, run in ((False, "ten"), (True, "ten_step"))]
        if own:
            # the ten-cycle runs, each in its own process
            with ProcessPoolExecutor(max_workers=len(ten)) as alone:
                for job, used in zip(ten, alone.map(_job, ten)):
                    cpu[job[2].name] = used
            cpu["settle"] = settle_run.result()
        else:
            # longest first
            long_runs = [settle] + ten
            for job, used in zip(long_runs, pool.map(_job, long_runs)):
                cpu[job[2].name] = used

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
    ten = step = None

    if name in TEN_CYCLE_CORNERS:
        # ten-cycle runs: count, correction sign and power
        names = ["ref", "fb", "ckr", "vctrl", "clkout", "idda", "iddr", "iddd", "iddc", "iddo"]
        ten = measure.read_wrdata(folder / "ten" / "ten.txt", names)
        step = measure.read_wrdata(folder / "ten_step" / "ten.txt", names)
        ck_ten = edges(ten, "ckr", vdd)
        counts = ring_cycles_per_reference(edges(ten, "ref", vdd), ck_ten)
        fb_ten, fb_step = edges(ten, "fb", vdd), edges(step, "fb", vdd)
        per_fb = np.concatenate((measure.count_per_cycle(fb_ten, ck_ten),
                                 measure.count_per_cycle(fb_step, edges(step, "ckr", vdd))))
        # The loop can overshoot within the ten cycles (at ff the stepped run's VCTRL ends above
        # the other's), so the sign is judged on the mean over the run after the step.
        dv_end = float(step["vctrl"][-1] - np.interp(step["time"][-1], ten["time"], ten["vctrl"]))
        dv = mean_difference(step, ten, edges(step, "ref", vdd)[0])
        shared = min(fb_ten.size, fb_step.size)
        fb_shift = float(fb_step[shared - 1] - fb_ten[shared - 1])
        count_ok, sign_ok = ten_cycle_verdict(counts, per_fb, dv, fb_shift)

        stop = ten["time"][-1]
        start = stop - 5 * REF_PERIOD
        power = {}
        for block, column in (("analog", "idda"), ("ring", "iddr"), ("divider", "iddd"),
                              ("combiner", "iddc"), ("outbuf", "iddo")):
            # ngspice gives the current into the source's positive node, so supply draw is negative
            power[block] = measure.average_power(ten["time"], -ten[column], vdd, start, stop)

        figures["locked"] = int(settle_locked and count_ok and sign_ok)
        figures["power_mw"] = sum(power.values()) * 1e3
        for block, value in power.items():
            figures[f"power_{block}_mw"] = value * 1e3
        figures["ten_count_ok"] = int(count_ok)
        figures["ten_sign_ok"] = int(sign_ok)
        figures["ten_dvctrl_mean_mv"] = dv * 1e3
        figures["ten_dvctrl_end_mv"] = dv_end * 1e3
        figures["ten_fb_shift_ps"] = fb_shift * 1e12
    else:
        print(f"no ten-cycle transistor runs at {name}, so no lock or power figure", file=sys.stderr)

    figures["settle_locked"] = int(settle_locked)
    figures["settle_worst_error_ps"] = settle_worst * 1e12
    figures["settle_first_error_ps"] = first_error * 1e12
    figures["band"] = preset["band"]
    figures["icp_code"] = preset["icp"]
    figures["loop_gain_ratio"] = loop_gain_ratio(preset["icp"], preset["kvco"])
    figures["vlock_v"] = preset["vlock"]
    figures["kvco_mhz_per_v"] = preset["kvco"] / 1e6
    figures["kvco_per_v"] = preset["kvco"] / FNOM

    # Any failure of the model or of its comparison is reported after the other figures and
    # fails the bench, so a missing model never shows as agreement.
    try:
        figures.update(model_figures(corner, folder, preset, settle, ten, step))
        model_failure = None
    except Exception as exc:
        model_failure = f"{type(exc).__name__}: {exc}"

    with open(folder / "loop_summary.txt", "w") as out:
        out.write(f"f at VMID by band {sorted(preset['searched'].items())}\n"
                  f"fit f(0.2,0.35,0.5) = {preset['freqs']}\n")
        out.write(f"ring cycles per REF cycle {list(counts)}\n")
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
        print(f"loop bench failed: no model_error_pct, the model comparison did not run ({model_failure})",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as exc:
        print(f"loop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
