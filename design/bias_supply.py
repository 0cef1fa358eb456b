#!/usr/bin/env python3
"""Design runs of the bias bench's supply step: the 10 mV step with VCTRL held at other levels
or tied to VMID, and the ring's phase error estimated from its fast pushing and the slow part.

  ECPLL_CORNER=ff bias_supply.py vctrl
  bias_supply.py estimate CORNER RING_PCT SLOW_PCT
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches/lib", "benches/bias", "model"):
    sys.path.insert(0, str(ROOT / folder))
import bias  # noqa: E402
import measure  # noqa: E402
import pll  # noqa: E402
import spice  # noqa: E402
from decks import corner_spread  # noqa: E402

HELD = "vvctrl vctrl 0 @VCTRL@"
# the DAC's filter, 330 kOhm and 20 pF
FILTER_S = 330e3 * 20e-12
LEVELS = ("0.28", "0.35", "0.42", "vmid")


def deck_for(vdd, step, level):
    deck = bias.supply_deck(vdd, step)
    line = HELD.replace("@VCTRL@", f"{bias.SUPPLY_VCTRL:g}")
    if deck.count(line) != 1:
        raise spice.SimError(f"the supply deck must hold the line {line!r} once")
    # tied to VMID, VCTRL moves with the supply as in the bench's carry decks
    source = "evctrl vctrl 0 vmid 0 1" if level == "vmid" else f"vvctrl vctrl 0 {level}"
    return deck.replace(line, source)


def estimate(corner_name, ring_pct, slow_pct, span=60e-6):
    """Peak phase errors (s) of the ring's fast pushing as an abrupt step, of the current's slow
    part as a first-order ramp through the DAC's filter, and of both together, for one step."""
    if corner_name not in spice.CORNERS:
        raise measure.MeasureError(f"unknown corner {corner_name!r}")
    if not (np.isfinite(ring_pct) and np.isfinite(slow_pct)):
        raise measure.MeasureError("the two responses must be finite")
    rspread, cspread = spice.CORNERS[corner_name]["rspread"], spice.CORNERS[corner_name]["cspread"]
    loop = bias.kick_loop(rspread, cspread)
    times = np.arange(0.0, span, bias.KICK_GRID_S)
    fast = pll.ramp_response(times, ring_pct / 100, 0.0, loop)
    slow = pll.ramp_response(times, slow_pct / 100, FILTER_S * rspread * cspread, loop)
    return tuple(float(np.max(np.abs(x))) for x in (fast, slow, fast + slow))


def vctrl_levels():
    corner = spice.corner_from_env("bias_supply_vctrl")
    vdd = corner["vdd"]
    step = bias.supply_steps(vdd)[0]
    loop = bias.kick_loop(*corner_spread(corner))
    cpu_total = 0.0
    for level in LEVELS:
        folder = Path(corner["folder"]) / level.replace(".", "")
        text, cpu = spice.run(deck_for(vdd, step, level), folder, corner)
        cpu_total += cpu
        data = measure.read_wrdata(folder / "supply.txt", ["pmos", "nmos"])
        ends = bias.end_currents(text)
        for kind, sign, end in (("pmos", 1, ends[0]), ("nmos", -1, ends[1])):
            current = sign * data[kind]
            fast = bias.per_10mv(bias.step_change(data["time"], current, bias.SUPPLY_AT_S, bias.SUPPLY_FAST_S), step)
            settled = bias.per_10mv(bias.step_change(data["time"], current, bias.SUPPLY_AT_S, 0.0, end), step)
            times, relative = bias.deviation(data["time"], current, bias.SUPPLY_AT_S,
                                             bias.CTR_RUN_S + bias.KICK_TAIL_S)
            whole = bias.kick_s(times, relative, loop)
            slow = bias.kick_s(times, bias.slow_part(times, relative, bias.SUPPLY_FAST_S), loop)
            print(f"vctrl {level} {kind}: step {step * 1e3:+.0f} mV, fast {fast:+.3f} %/10 mV, "
                  f"settled {settled:+.3f} %/10 mV, phase {whole * 1e12:.1f} ps, slow part {slow * 1e12:.1f} ps")
    print(f"cpu_s = {cpu_total:.1f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("vctrl", "estimate"))
    parser.add_argument("values", nargs="*", help="estimate: CORNER RING_PCT SLOW_PCT")
    args = parser.parse_args(argv)
    if args.mode == "vctrl":
        return vctrl_levels()
    if len(args.values) != 3:
        parser.error("estimate takes CORNER RING_PCT SLOW_PCT")
    peaks = estimate(args.values[0], float(args.values[1]), float(args.values[2]))
    for name, value in zip(("ring_fast", "slow_part", "both"), peaks):
        print(f"{name}_phase_ps = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, measure.MeasureError, OSError) as exc:
        print(f"supply check failed: {exc}", file=sys.stderr)
        sys.exit(1)
