#!/usr/bin/env python3
"""Plain summary and lock transient plot of a loop bench run, for `make demo`."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import measure  # noqa: E402
import spice  # noqa: E402

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# every figure the summary quotes; a run that lacks one is not summarised
NEEDED = ("locked", "settle_locked", "ten_count_ok", "ten_sign_ok", "band", "icp_code", "vlock_v",
          "kvco_mhz_per_v", "settle_worst_error_ps", "ten_dvctrl_mean_mv", "ten_fb_shift_ps",
          "model_error_pct", "power_mw", "power_ring_mw", "power_outbuf_mw", "power_analog_mw",
          "power_combiner_mw", "power_divider_mw", "cpu_s")


def read_figures(path):
    """The bench's `name = number` lines. Anything else in the file, a repeated name, a value
    that is not a finite number or a missing figure raises."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise measure.MeasureError(f"cannot read the bench output {path}: {exc}") from exc
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise measure.MeasureError(f"{path}, line {number} is not `name = number`: {line!r}")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise measure.MeasureError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path}, line {number}: {name} is {value}")
        if name in figures:
            raise measure.MeasureError(f"{path}: {name} is given twice")
        figures[name] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}; the bench did not finish")
    for name in ("locked", "settle_locked", "ten_count_ok", "ten_sign_ok"):
        if figures[name] not in (0.0, 1.0):
            raise measure.MeasureError(f"{path}: {name} is {figures[name]:g}, not 0 or 1")
    return figures


def summary(figures, corner, plot):
    """A few plain sentences for the user of the demo, each naming the run behind it."""
    f = figures
    if f["locked"]:
        verdict = (f"Locked at {corner}: yes. The settling run settled from a 1 ns REF step, and the "
                   f"ten-cycle transistor run counted 5 ring cycles in every REF period and corrected the "
                   f"step the right way (VCTRL {f['ten_dvctrl_mean_mv']:+.1f} mV, last FB edge "
                   f"{f['ten_fb_shift_ps']:+.0f} ps, less the preset's drift).")
    else:
        failed = [text for name, text in (("settle_locked", "the settling run did not settle"),
                                          ("ten_count_ok", "the ten-cycle run miscounted ring cycles"),
                                          ("ten_sign_ok", "the ten-cycle run corrected the wrong way"))
                  if not f[name]]
        verdict = f"Locked at {corner}: no. In the loop bench {', and '.join(failed)}."
    return [
        verdict,
        f"Band {f['band']:.0f}, VCTRL {f['vlock_v']:.3f} V at lock, Kvco {f['kvco_mhz_per_v']:.1f} MHz/V "
        f"and pump code {f['icp_code']:.0f}, from the loop bench's ring block runs on transistors.",
        f"Phase error {f['settle_worst_error_ps']:.1f} ps at worst over the last 20 REF cycles of the "
        f"settling run (transistor detector, pump, filter and bias, with the ring and divider fitted to "
        f"their block runs). The loop model follows both runs within {f['model_error_pct']:.1f} % of the step.",
        f"Supply power {f['power_mw']:.2f} mW at 4.5 GHz in the ten-cycle run, every analog block on "
        f"transistors: ring {f['power_ring_mw']:.2f}, output buffer {f['power_outbuf_mw']:.3f}, detector, "
        f"pump, bias and window comparator {f['power_analog_mw']:.3f}, combiner {f['power_combiner_mw']:.3f}, "
        f"divider {f['power_divider_mw']:.4f} mW.",
        f"Lock transient of the settling run: {plot} ({f['cpu_s'] / 60:.0f} CPU-minutes for the bench).",
    ]


def lock_plot(settle_path, png, vdd, title):
    """Phase error at each REF edge and VCTRL of a settling run; returns the errors (FB less REF, s)."""
    data = measure.read_wrdata(settle_path, ["ref", "fb", "vctrl", "perr"])
    ref = measure.crossings(data["time"], data["ref"], vdd / 2, "rise")
    fb = measure.crossings(data["time"], data["fb"], vdd / 2, "rise")
    if ref.size < 3:
        raise measure.MeasureError(f"{settle_path}: {ref.size} REF edges, too few for a lock transient")
    errors = measure.phase_errors(ref[:-1], fb)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(ref[:-1] * 1e6, errors * 1e12, ".", ms=2)
    top.axhspan(-50, 50, color="tab:green", alpha=0.15)
    top.set_ylabel("FB - REF (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(data["time"] * 1e6, data["vctrl"], lw=0.6)
    bottom.set_ylabel("VCTRL (V)")
    bottom.set_xlabel("time (us)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
    plt.close(fig)
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", type=Path, help="the bench's standard output")
    parser.add_argument("run", type=Path, help="the bench's work folder, for example build/runs/loop-tt")
    parser.add_argument("plot", type=Path, help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    figures = read_figures(args.figures)
    if args.corner not in spice.CORNERS:
        raise measure.MeasureError(f"unknown corner {args.corner!r}")
    vdd = spice.CORNERS[args.corner]["vdd"]
    title = (f"Settling run at {args.corner}, 4.5 GHz (N = 5), transistor PFD, pump, filter, bias\n"
             "generated by benches/loop/demo.py")
    lock_plot(args.run / "settle" / "settle.txt", args.plot, vdd, title)
    for line in summary(figures, args.corner, args.plot):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as exc:
        print(f"demo failed: {exc}", file=sys.stderr)
        sys.exit(1)
