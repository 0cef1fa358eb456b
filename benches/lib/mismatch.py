"""Threshold mismatch for the mismatch benches: every device under the named instances gets a
delvtrand of 25 mV/sqrt(fins) sigma, drawn from a named seed."""

import re

import numpy as np

SIGMA_FIN_V = 25e-3


class MismatchError(ValueError):
    pass


def subckt_bodies(text):
    """Subckt name (lower case) to its body lines, for every .subckt in a netlist text."""
    out = {}
    pattern = r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends"
    for match in re.finditer(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        out[match.group(1).lower()] = match.group(2).splitlines()
    return out


def devices(bodies, cell, path):
    """(flattened ngspice name, fins) of every transistor under cell, instance path path."""
    if cell not in bodies:
        raise MismatchError(f"no subckt {cell} in the netlist")
    out = []
    for line in bodies[cell]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        head = words[0].lower()
        if head.startswith("x"):
            cell_name = [w for w in words[1:] if "=" not in w][-1].lower()
            out += devices(bodies, cell_name, path + [head])
        elif head.startswith("n"):
            size = dict(w.lower().split("=", 1) for w in words if "=" in w)
            try:
                fins = int(size.get("nfin", 1)) * int(size.get("nf", 1)) * int(size.get("m", 1))
            except ValueError as exc:
                raise MismatchError(f"unreadable size in {line.strip()!r}") from exc
            out.append(("n." + ".".join(path + [head]), fins))
    return out


def offsets(bodies, instances, seed):
    """(device, delvtrand in V) for every device under the (cell, instance) pairs, drawn in
    netlist order from the seed."""
    found = []
    for cell, instance in instances:
        found += devices(bodies, cell.lower(), [instance.lower()])
    if not found:
        raise MismatchError("no device under the given instances")
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal(len(found))
    return [(name, float(z) * SIGMA_FIN_V / np.sqrt(fins)) for (name, fins), z in zip(found, draws)]


def alters(pairs):
    """ngspice alter lines for (device, delvtrand) pairs."""
    return "\n".join(f"alter @{name}[delvtrand] = {value:.6e}" for name, value in pairs)
