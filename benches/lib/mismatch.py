"""Threshold mismatch for the command benches: every transistor under an instance, and its
delvtrand offset of 25 mV/sqrt(fins) sigma drawn from a named seed."""

import re

import numpy as np

from measure import MeasureError

SIGMA_FIN = 25e-3


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"subckt {name} not found")
    return match.group(0).splitlines()[1:-1]


def devices(text, name, path):
    """(flattened ngspice name, fins) of every transistor under subckt name at the instance
    path, a list of instance names from the top."""
    out = []
    for line in subckt_body(text, name):
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        head = words[0].lower()
        if head.startswith("x"):
            cells = [w for w in words[1:] if "=" not in w]
            if not cells:
                raise MeasureError(f"instance {head} of {name} names no subckt")
            out += devices(text, cells[-1], path + [head])
        elif head.startswith("n"):
            size = dict(w.lower().split("=", 1) for w in words if "=" in w)
            try:
                fins = int(size.get("nfin", 1)) * int(size.get("nf", 1)) * int(size.get("m", 1))
            except ValueError as exc:
                raise MeasureError(f"size of {head} in {name} is not a whole number") from exc
            out.append(("n." + ".".join(path + [head]), fins))
    return out


def offsets(seed, fins, sigma=SIGMA_FIN):
    """Threshold offset of each device (V), the same for the same seed on every machine."""
    fins = np.asarray(fins, dtype=float)
    if fins.size == 0 or np.any(fins < 1):
        raise MeasureError("every device needs at least one fin")
    return np.random.default_rng(seed).standard_normal(fins.size) * sigma / np.sqrt(fins)


def draw(seed, found, sigma=SIGMA_FIN):
    """Device names in sorted order and their offsets for the seed, so a seed gives each
    device the same offset whatever order the netlist lists the devices in."""
    found = sorted(found)
    if len({name for name, _ in found}) != len(found):
        raise MeasureError("a device is listed twice")
    names = [name for name, _ in found]
    return names, offsets(seed, [fins for _, fins in found], sigma)


def alters(names, values):
    """ngspice control lines setting delvtrand on each device."""
    if len(names) != len(values):
        raise MeasureError(f"{len(names)} devices and {len(values)} offsets")
    return "\n".join(f"alter @{name}[delvtrand] = {value:.6e}" for name, value in zip(names, values))
