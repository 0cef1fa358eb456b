#!/usr/bin/env python3
"""PERR window of the detector at one corner: the UP or DN width at which PERR sets."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent / "benches" / "lib"))
import measure  # noqa: E402
import spice  # noqa: E402

PERIOD = 10e-9
START = 2e-9
# FB offsets in turn, one a REF cycle; positive lags REF, so UP is the long pulse
OFFSETS_PS = np.arange(20, 261, 10)
# Largest step by process; at ff a 5 ps step aborts on the REF falling edge. A crossing is
# named after its process corner (ff_hot).
STEP = {"ff": "2p"}


def fb_pwl(offsets):
    """Inverted FB source: a 20 ps fall centred on each REF edge plus its offset, and back at
    half period."""
    points = [(0.0, 1.0)]
    for k, offset in enumerate(offsets):
        edge = START + k * PERIOD + offset
        points += [(edge - 10e-12, 1.0), (edge + 10e-12, 0.0), (edge + PERIOD / 2 - 10e-12, 0.0),
                   (edge + PERIOD / 2 + 10e-12, 1.0)]
    return " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in points)


def run(job):
    corner, folder, offsets = job
    deck = spice.fill((BENCHES / "pfd_window.sp").read_text(), dict(
        START=f"{START - 10e-12:.4e}", FB_PWL=fb_pwl(offsets),
        STOP=f"{START + (len(offsets) + 0.5) * PERIOD:.4e}", STEP=STEP.get(corner["name"].split("_")[0], "5p")))
    _, cpu = spice.run(deck, folder, corner)
    names = ["ref", "up", "dn", "perr"]
    return measure.read_wrdata(Path(folder) / "window.txt", names), cpu


def window(data, vdd, pulse):
    """Threshold width of one side. PERR is read 2 ps before each REF rising edge and shows the
    pulses of the cycle before."""
    t = data["time"]
    ref = measure.crossings(t, data["ref"], vdd / 2, "rise")
    if ref.size < 3:
        raise measure.MeasureError("fewer than three REF edges")
    widths = measure.pulse_widths(t, data[pulse], vdd / 2, ref[:-1] - 1e-9, PERIOD / 2)
    flags = np.interp(ref[1:] - 2e-12, t, data["perr"]) > vdd / 2
    return measure.window_threshold(widths, flags)


def main():
    corner = spice.corner_from_env("pfd_window")
    folder = Path(corner["folder"])
    jobs = [(corner, folder / "up", OFFSETS_PS * 1e-12), (corner, folder / "dn", -OFFSETS_PS * 1e-12)]
    started = time.time()
    with ThreadPoolExecutor(max_workers=max(1, min(2, int(os.environ.get("ECPLL_JOBS", "2"))))) as pool:
        (up, cpu_up), (dn, cpu_dn) = pool.map(run, jobs)

    figures = {}
    for side, data, pulse in (("up", up, "up"), ("dn", dn, "dn")):
        low, high = window(data, corner["vdd"], pulse)
        figures[f"perr_window_{side}_ps"] = 0.5 * (low + high) * 1e12
        figures[f"perr_window_{side}_resolution_ps"] = 0.5 * (high - low) * 1e12
    figures["perr_window_min_ps"] = min(figures["perr_window_up_ps"], figures["perr_window_dn_ps"])
    figures["perr_window_max_ps"] = max(figures["perr_window_up_ps"], figures["perr_window_dn_ps"])
    figures["cpu_up_s"] = cpu_up
    figures["cpu_dn_s"] = cpu_dn
    figures["cpu_s"] = cpu_up + cpu_dn
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as exc:
        print(f"pfd window bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
