"""Deck values and runs that several benches share: code bits, the ring's start state, the
corner's passive spread and one deck run with a retry step."""

import os
import re
import sys
import time
from pathlib import Path

import measure
import spice

NSEL = {3: 0, 4: 1, 5: 2}
RING_PREFIX = "xring"

# ring bias nodes and their guesses (V), near their values at tt, ss and ff
RING_BIAS_NODES = (("xbias.xdac.vf", 0.32), ("xbias.vbm", 0.39), ("vbp", 0.30),
                   ("xbias.xdac.vbq", 0.30), ("vbn", 0.38))


def bits(code, names):
    return {name: f"{{vdd*{(code >> k) & 1}}}" for k, name in enumerate(names)}


def band_bits(code):
    return bits(code, ["B0", "B1", "B2", "B3", "B4"])


def nsel_bits(ratio):
    return bits(NSEL[ratio], ["NSEL0", "NSEL1"])


def icp_bits(code):
    return bits(code, ["ICP0", "ICP1", "ICP2", "ICP3", "ICP4"])


def ring_ic(prefix, vdd):
    """Every ring node held at alternate rails in the operating point, with one front between
    nodes 8 and 0, so the ring starts at full swing at once.

    Holding only two nodes apart left the other seven to the solver, which found no
    operating point at ff (-40 C) with the reworked ring. With the nodes held, the bias of the
    CTR DAC needs guesses too: without them gmin stepping stopped at ff in band 30, or found a
    wrong point (VBP below ground) at tt."""
    levels = " ".join(f"v({prefix}.r{k})={0 if k % 2 == 0 else vdd}" for k in range(9))
    guesses = " ".join(f"v({prefix}.{node})={volts}" for node, volts in RING_BIAS_NODES)
    return f".ic {levels}\n.nodeset {guesses}"


def corner_spread(corner):
    """rspread and cspread from sign-off's environment, else the corner header."""
    out = {}
    for name in ("rspread", "cspread"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", corner["header"], re.M | re.I)
            value = match.group(1) if match else None
        if value is None:
            raise measure.MeasureError(f"{name} is set neither by sign-off nor in the corner header")
        out[name] = float(value)
    return out["rspread"], out["cspread"]


def progress(bench, text):
    # one write a line, so that lines from parallel runs do not interleave
    sys.stderr.write(f"{time.strftime('%H:%M:%S')} {bench}: {text}\n")
    sys.stderr.flush()


def run_deck(bench, deck, values, folder, corner, fallback=None):
    """Run the deck file with its placeholders filled; with a fallback step, a run that stops
    is run once more at that step, and the CPU time of both is counted."""
    label = f"{corner['name']} {Path(folder).name}"
    template = Path(deck).read_text()
    progress(bench, f"{label} started")
    try:
        text, cpu = spice.run(spice.fill(template, values), folder, corner)
    except spice.SimError as exc:
        if fallback is None or values.get("TMAX") == fallback:
            raise
        lost = getattr(exc, "cpu", 0.0)
        progress(bench, f"{label} stopped at a {values['TMAX']} step ({str(exc).splitlines()[-1]}), "
                 f"run again at {fallback}")
        text, cpu = spice.run(spice.fill(template, dict(values, TMAX=fallback)), folder, corner)
        cpu += lost
    progress(bench, f"{label} finished, {cpu:.0f} CPU-s")
    return text, cpu
