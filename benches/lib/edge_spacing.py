"""Edge spacing of the combined clock: which ring node starts each edge, the mean spacing of
each pair of successive edges against a ninth of the ring period, and the worst over seeds."""

import numpy as np

from measure import MeasureError

STAGES = 9


def ring_order(stages=STAGES):
    """Ring nodes in the order their rising edges come in an inverting ring: 0, 2, 4, ... 1, 3, ..."""
    return [(2 * k) % stages for k in range(stages)]


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return times


def label_edges(edges, sources, window):
    """Source of each edge: the key of sources whose event comes last at or before the edge,
    no more than window before it. sources maps a key to the event times of that source.
    An edge with no such event raises."""
    edges = _edges(edges, "edges")
    if not sources:
        raise MeasureError("no sources to label the edges with")
    keys, times = [], []
    for key, events in sources.items():
        events = _edges(events, f"source {key}")
        keys += [key] * events.size
        times.append(events)
    times = np.concatenate(times)
    order = np.argsort(times, kind="stable")
    times, keys = times[order], [keys[k] for k in order]
    labels = []
    for edge in edges:
        k = int(np.searchsorted(times, edge, side="right")) - 1
        if k < 0 or edge - times[k] > window:
            raise MeasureError(f"no source event within {window:.3e} s before the edge at {edge:.4e} s")
        labels.append(keys[k])
    return labels


def spacings(edges, labels, periods, stages=STAGES):
    """Mean spacing from the edge of each source to the next edge over the last periods whole
    ring periods, as {source: mean spacing}, and the mean ring period.

    The sources must follow the ring's order (ring_order) without a gap; a missing or extra edge
    raises. The ring period is the sum of the stages' mean spacings, so each deviation from a
    ninth of it is taken against the seed's own period."""
    edges = _edges(edges, "edges")
    if len(labels) != edges.size:
        raise MeasureError(f"{len(labels)} labels for {edges.size} edges")
    if periods < 1:
        raise MeasureError("need at least one ring period")
    count = periods * stages
    if edges.size < count + 1:
        raise MeasureError(f"{edges.size} edges, {count + 1} needed for {periods} ring periods")
    order = ring_order(stages)
    following = {order[k]: order[(k + 1) % stages] for k in range(stages)}
    edges, labels = edges[-(count + 1):], list(labels)[-(count + 1):]
    for a, b in zip(labels[:-1], labels[1:]):
        if a not in following or following[a] != b:
            raise MeasureError(f"an edge from node {b} follows one from node {a}, out of the ring's order")
    gaps = np.diff(edges)
    means = {}
    for node in order:
        picked = [gap for gap, label in zip(gaps, labels[:-1]) if label == node]
        if len(picked) != periods:
            raise MeasureError(f"{len(picked)} spacings from node {node}, {periods} expected")
        means[node] = float(np.mean(picked))
    return means, float(sum(means.values()))


def spacing_errors(means, period, stages=STAGES):
    """Mean spacing from each source less a ninth of the ring period."""
    if len(means) != stages:
        raise MeasureError(f"{len(means)} spacings, {stages} expected")
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"the ring period must be positive, not {period!r}")
    return {node: value - period / stages for node, value in means.items()}


def worst(errors):
    """(key, value) of the largest magnitude in a dict of signed errors."""
    if not errors:
        raise MeasureError("nothing to pick the worst of")
    for key, value in errors.items():
        if not np.isfinite(value):
            raise MeasureError(f"error of {key!r} is not finite")
    key = max(errors, key=lambda k: abs(errors[k]))
    return key, errors[key]


def _last_before(events, time, what):
    k = int(np.searchsorted(events, time, side="right")) - 1
    if k < 0:
        raise MeasureError(f"no {what} at or before {time:.4e} s")
    return float(events[k])


def _first_after(events, time, what):
    k = int(np.searchsorted(events, time, side="right"))
    if k >= events.size:
        raise MeasureError(f"no {what} after {time:.4e} s")
    return float(events[k])


def spacing_parts(edges, labels, node_rises, node_falls, tap_rises, periods, stages=STAGES):
    """Each mean spacing of the last periods ring periods split into the parts that make it
    differ from a ninth of the period, as {node: {part: seconds}}.

    For the spacing from the edge of node k to that of node k+2, fall is the falling output
    delay of stage k+1 (node k rising to node k+1 falling), rise the rising output delay of
    stage k+2, each less its mean over the nine stages, tap the tap delay of node k+2 less
    that of node k, and combiner the same for the tap-to-output delay, each less its mean.
    The four parts add up exactly to the spacing error of spacing_errors."""
    means, _ = spacings(edges, labels, periods, stages)
    edges = _edges(edges, "edges")[-(periods * stages + 1):]
    labels = list(labels)[-(periods * stages + 1):]
    events = {}
    for name, table in (("node rise", node_rises), ("node fall", node_falls), ("tap rise", tap_rises)):
        if set(table) != set(range(stages)):
            raise MeasureError(f"{name} events must be given for nodes 0 to {stages - 1}")
        events[name] = {k: _edges(v, f"{name} of node {k}") for k, v in table.items()}
    rises, falls, taps = events["node rise"], events["node fall"], events["tap rise"]

    parts = {node: {"fall": [], "rise": [], "tap": [], "combiner": []} for node in means}
    for i, a in enumerate(labels[:-1]):
        b, middle = labels[i + 1], (a + 1) % stages
        tap_a = _last_before(taps[a], edges[i], f"tap {a} rise")
        node_a = _last_before(rises[a], tap_a, f"node {a} rise")
        fall = _first_after(falls[middle], node_a, f"node {middle} fall")
        node_b = _first_after(rises[b], fall, f"node {b} rise")
        tap_b = _first_after(taps[b], node_b, f"tap {b} rise")
        if tap_b > edges[i + 1]:
            raise MeasureError(f"the output edge at {edges[i + 1]:.4e} s comes before its tap {b} rises")
        parts[a]["fall"].append(fall - node_a)
        parts[a]["rise"].append(node_b - fall)
        parts[a]["tap"].append((tap_b - node_b) - (tap_a - node_a))
        parts[a]["combiner"].append((edges[i + 1] - tap_b) - (edges[i] - tap_a))

    out = {node: {name: float(np.mean(values)) for name, values in split.items()}
           for node, split in parts.items()}
    for name in ("fall", "rise", "tap", "combiner"):
        centre = np.mean([split[name] for split in out.values()])
        for split in out.values():
            split[name] -= centre
    return out
