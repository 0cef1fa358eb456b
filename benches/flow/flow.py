#!/usr/bin/env python3
"""Flow bench: the stock OpenROAD flow on the logic, with its violations, slack, area and CPU time."""

import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
LOGS = WORK / "logs" / "asap7" / "ecpll_logic" / "base"
REPORTS = WORK / "reports" / "asap7" / "ecpll_logic" / "base"
CORNERS = ("slow", "fast")

# the flow takes about 5 minutes, so this only stops a hung run
RUN_LIMIT_S = 2400

# a slack this large means that no path was timed
NO_PATH_PS = 1e6

SUMMARY_NAMES = ("setup_slack_ps", "hold_slack_ps", "setup_tns_ps", "hold_tns_ps",
                 "max_slew_violations", "max_capacitance_violations")
SUMMARY_COUNTS = ("max_slew_violations", "max_capacitance_violations")


class FlowError(RuntimeError):
    pass


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{source}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{source}: {text} is not finite")
    return value


def count(value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
        raise FlowError(f"{source}: {value!r} is not a count")
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {value!r} is not a count")
    return int(value)


def metrics(text, source):
    """One stage's metrics file of the flow, a JSON object."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise FlowError(f"{source}: not a JSON object")
    return data


def metric(data, key, source):
    if key not in data:
        raise FlowError(f"{source}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: metric {key} is {value!r}")
    return number(str(value), f"{source} {key}")


def corner_summary(text, corner):
    """The summary written by flow/corner_timing.tcl for one corner, as a dict."""
    source = f"timing summary of the {corner} corner"
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"{source}: garbled line {line!r}")
        name, value = fields
        if name in values:
            raise FlowError(f"{source}: {name} given twice")
        values[name] = value

    if values.get("corner") != corner:
        raise FlowError(f"{source}: written for corner {values.get('corner')!r}")
    if "libraries" not in values or not values["libraries"].isdigit() or int(values["libraries"]) == 0:
        raise FlowError(f"{source}: no Liberty was read")

    summary = {}
    for name in SUMMARY_NAMES:
        if name not in values:
            raise FlowError(f"{source}: {name} missing")
        summary[name] = number(values[name], f"{source} {name}")
    for name in SUMMARY_COUNTS:
        summary[name] = count(summary[name], f"{source} {name}")
    for name in ("setup_slack_ps", "hold_slack_ps"):
        if abs(summary[name]) >= NO_PATH_PS:
            raise FlowError(f"{source}: {name} is {summary[name]:g}, so no path was timed")
    return summary


def worst_slack(summary):
    return min(summary["setup_slack_ps"], summary["hold_slack_ps"])


def route_violations(route, place):
    """Detailed-route DRC markers, antenna nets after routing and placement faults."""
    return {
        "drc": count(metric(route, "detailedroute__route__drc_errors", "route"), "route drc"),
        "antenna": count(metric(route, "detailedroute__antenna__violating__nets", "route"),
                         "route antenna"),
        "placement": count(metric(place, "detailedplace__design__violations", "place"),
                           "place violations"),
    }


def figures(route, place, finish, summaries):
    """The bench's figures from the metrics of routing, placement and finish and the corner summaries."""
    found = route_violations(route, place)
    electrical = sum(summaries[corner][name] for corner in CORNERS for name in SUMMARY_COUNTS)
    result = {"violations": sum(found.values()) + electrical}
    for corner in CORNERS:
        result[f"slack_{corner}_ps"] = worst_slack(summaries[corner])
    for corner in CORNERS:
        result[f"setup_{corner}_ps"] = summaries[corner]["setup_slack_ps"]
        result[f"hold_{corner}_ps"] = summaries[corner]["hold_slack_ps"]
    result["drc_violations"] = found["drc"]
    result["antenna_violations"] = found["antenna"]
    result["electrical_violations"] = electrical
    result["area_um2"] = metric(finish, "finish__design__instance__area", "finish")
    result["cells"] = count(metric(finish, "finish__design__instance__count", "finish"), "finish cells")
    if result["cells"] == 0:
        raise FlowError("finish: no cells")
    return result


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text(errors="replace")


def run_flow(log_path):
    """flow/run.sh with its output in the log; returns the CPU seconds of it and every child."""
    start = os.times()
    with open(log_path, "w") as log:
        proc = subprocess.Popen(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                start_new_session=True)
        try:
            proc.wait(timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise FlowError(f"the flow ran over {RUN_LIMIT_S} s (log {log_path})")
    end = os.times()
    if proc.returncode != 0:
        tail = "\n".join(read(log_path).splitlines()[-15:])
        raise FlowError(f"flow/run.sh exited with {proc.returncode} (log {log_path}):\n{tail}")
    return (end.children_user - start.children_user) + (end.children_system - start.children_system)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    cpu = run_flow(WORK / "run.log")

    route = metrics(read(LOGS / "5_2_route.json"), "5_2_route.json")
    place = metrics(read(LOGS / "3_5_place_dp.json"), "3_5_place_dp.json")
    finish = metrics(read(LOGS / "6_report.json"), "6_report.json")
    summaries = {corner: corner_summary(read(REPORTS / f"timing_{corner}.txt"), corner)
                 for corner in CORNERS}
    result = figures(route, place, finish, summaries)

    for name, value in result.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
