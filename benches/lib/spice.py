"""ngspice runs for the benches: run folders, corner headers and the finished-run check."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DONE = "ECPLL_RUN_FINISHED"
# ngspice goes on through the control block after an aborted analysis, so these void a run
FAILED = ("simulation(s) aborted", "Timestep too small", "Error:", "no simulations run")

# Corner table for runs outside sign-off; sign-off writes its own header.
CORNERS = {
    "tt": dict(model="TT", vdd=0.70, temp=25, rspread=1.0, cspread=1.0),
    "ss": dict(model="SS", vdd=0.665, temp=125, rspread=1.15, cspread=1.10),
    "ff": dict(model="FF", vdd=0.735, temp=-40, rspread=0.85, cspread=0.90),
}

# Crossings of the specification's ranges, for runs outside sign-off. A bench that keys a
# table by corner name takes the entry of the crossing's process corner (process_name).
CROSSINGS = {
    "ss_cold": dict(model="SS", vdd=0.665, temp=-40, rspread=1.15, cspread=1.10, process="ss"),
    "ff_hot": dict(model="FF", vdd=0.665, temp=125, rspread=0.85, cspread=0.90, process="ff"),
}


class SimError(RuntimeError):
    pass


def corner_table(name):
    if name in CORNERS:
        return dict(CORNERS[name], process=name)
    if name in CROSSINGS:
        return dict(CROSSINGS[name])
    raise SimError(f"unknown corner '{name}' (known: {', '.join([*CORNERS, *CROSSINGS])})")


def process_name(corner):
    """The process corner (tt, ss or ff) of a corner or crossing."""
    return corner.get("process", corner["name"])


def corner_header(name, wire=1.0):
    c = corner_table(name)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f"* {name}\n.include {pdk}/asap7/models/ngspice/7nm_{c['model']}.pm\n"
            f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param rspread={c['rspread']}\n"
            f".param cspread={c['cspread']}\n.param wire={wire}\n")


def cell_netlist(patterns=("*",)):
    """Leaf cells netlisted from xschem by make, those whose names match the patterns."""
    folder = ROOT / "build" / "netlist"
    files = sorted({f for p in patterns for f in folder.glob(f"{p}.spice")})
    if not files:
        raise SimError(f"no netlists in {folder}: run 'make netlists' first")
    return "".join(f.read_text() + "\n" for f in files)


def corner_from_env(bench="dev"):
    """Header, netlist and work folder under sign-off, else for the corner named by ECPLL_CORNER
    with the work folder build/runs/BENCH-CORNER."""
    if os.environ.get("SIGNOFF_HEADER"):
        return dict(name=os.environ["SIGNOFF_CORNER"],
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]),
                    header=Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                    netlist=Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                    folder=Path(os.environ["SIGNOFF_DIR"]), process=os.environ["SIGNOFF_CORNER"])
    name = os.environ.get("ECPLL_CORNER", "tt")
    wire = float(os.environ.get("ECPLL_WIRE", "1"))
    table = corner_table(name)
    return dict(name=name, vdd=table["vdd"], temp=table["temp"], process=table["process"],
                header=corner_header(name, wire),
                netlist=cell_netlist(os.environ.get("ECPLL_CELLS", "*").split(",")),
                folder=ROOT / "build" / "runs" / f"{bench}-{name}")


def fill(template, values):
    """Replace @key@ in a deck; every placeholder must be given."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Za-z_][A-Za-z0-9_]*@", text)
    if left:
        raise SimError(f"unfilled placeholder {left[0]} in deck")
    return text


def prepare(deck, folder, corner):
    """A fresh run folder holding the deck, .spiceinit, the corner header and the cell netlists."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text((ROOT / "benches" / "lib" / "spiceinit").read_text().replace("@PDK_ROOT@", pdk))
    (folder / "header.spice").write_text(corner["header"])
    (folder / "cells.spice").write_text(corner["netlist"])
    (folder / "blocks").symlink_to(ROOT / "blocks")
    (folder / "benches").symlink_to(ROOT / "benches")
    (folder / "deck.sp").write_text(deck)
    return folder


def run(deck, folder, corner, niceness=0):
    """Run one deck in its own folder and return (log text, CPU seconds).

    The run fails unless ngspice reached the end of its control block, because
    ngspice can stop on a time-step error with exit code 0."""
    folder = prepare(deck, folder, corner)
    # nice execs ngspice in the same process, so wait4 still reads its CPU time; preexec_fn
    # is not safe in the benches' thread pools
    command = (["nice", "-n", str(niceness)] if niceness else []) + ["ngspice", "-b", "deck.sp"]
    with open(folder / "ngspice.log", "w") as log:
        proc = subprocess.Popen(command, cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(proc.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "ngspice.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if any(f in line for f in FAILED)]
    if code != 0 or DONE not in text or failed:
        tail = "\n".join((failed or text.splitlines())[-8:])
        error = SimError(f"ngspice did not finish in {folder} (exit {code}):\n{tail}")
        # the CPU time spent before the stop, for benches that count a retry
        error.cpu = cpu
        raise error
    return text, cpu
