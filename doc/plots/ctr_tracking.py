#!/usr/bin/env python3
"""CTR, VCTRL and LOCK through the logic bench's temperature ramp, as doc/plots/ctr_tracking.png.

  python3 benches/rtl/rtl.py               writes build/runs/rtl/ctr_tracking.log
  python3 doc/plots/ctr_tracking.py        writes doc/plots/ctr_tracking.png

--log takes the log of another run (for example $SIGNOFF_DIR/ctr_tracking.log).
"""

import argparse
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().parent
COLUMNS = ("time_us", "temp_c", "ctr", "vctrl_v", "lock")


def read_log(text):
    """Columns of the bench's log as lists; a garbled or short log raises ValueError."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"line {number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: value not finite")
        if values[4] not in (0.0, 1.0) or values[2] != int(values[2]) or not 0 <= values[2] <= 255:
            raise ValueError(f"line {number}: LOCK or CTR out of range")
        if rows and values[0] <= rows[-1][0]:
            raise ValueError(f"line {number}: time does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError("fewer than two samples in the log")
    return {name: [row[k] for row in rows] for k, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--log", type=Path, default=ROOT / "build" / "runs" / "rtl" / "ctr_tracking.log")
    parser.add_argument("--out", type=Path, default=OUT / "ctr_tracking.png")
    args = parser.parse_args()
    data = read_log(args.log.read_text())

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.6),
                                                 gridspec_kw={"height_ratios": [2, 2, 1]})
    time = data["time_us"]

    top.step(time, data["ctr"], where="post", color="tab:blue")
    top.set_ylabel("CTR")
    temp_axis = top.twinx()
    temp_axis.plot(time, data["temp_c"], color="tab:gray", linestyle="--")
    temp_axis.set_ylabel("ring temperature (C)", color="tab:gray")

    middle.plot(time, data["vctrl_v"], color="tab:red")
    for threshold in (0.28, 0.42):
        middle.axhline(threshold, color="tab:gray", linewidth=0.8, linestyle=":")
    middle.set_ylim(0.25, 0.45)
    middle.set_ylabel("VCTRL (V)")

    bottom.step(time, data["lock"], where="post", color="tab:green")
    bottom.set_ylim(-0.2, 1.2)
    bottom.set_yticks([0, 1])
    bottom.set_ylabel("LOCK")
    bottom.set_xlabel("time from reset (us)")

    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.4)
    figure.suptitle("CTR tracking a -40 to 125 C ramp at N = 5\n"
                    "logic bench with the real-number models (tt), not transistors", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out, dpi=80)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
