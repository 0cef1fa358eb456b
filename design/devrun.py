#!/usr/bin/env python3
"""Run one development deck at one corner: python3 design/devrun.py DECK [--corner tt] [--set KEY=VALUE ...]"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted([*spice.CORNERS, *spice.CROSSINGS]))
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--cells", default="*", help="comma-separated name patterns of leaf cells to include")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--folder", help="run folder (default build/runs/DECK-CORNER)")
    args = parser.parse_args()

    values = {}
    for item in args.set:
        if "=" not in item:
            parser.error(f"--set takes KEY=VALUE, not {item!r}")
        key, value = item.split("=", 1)
        values[key] = value
    os.environ["ECPLL_CORNER"] = args.corner
    os.environ["ECPLL_WIRE"] = str(args.wire)
    os.environ["ECPLL_CELLS"] = args.cells
    corner = spice.corner_from_env()
    deck = spice.fill(Path(args.deck).read_text(), values)
    folder = args.folder or spice.ROOT / "build" / "runs" / f"{Path(args.deck).stem}-{args.corner}"
    try:
        log, cpu = spice.run(deck, folder, corner)
    except spice.SimError as exc:
        print(exc, file=sys.stderr)
        return 1
    print(log)
    print(f"cpu_s = {cpu:.1f}  ({folder})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
