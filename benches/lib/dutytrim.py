"""Duty-cycle measurements and the trim search as the logic runs it."""

import numpy as np

import measure

# offset-binary trim code of the logic: 32 is code 0, 1 is -31 and 63 is +31
MID = 32
TOP = 63
BITS = 6


class DutyError(ValueError):
    pass


# Raw files

def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient plot, by lower-case name."""
    try:
        blob = open(path, "rb").read()
    except OSError as exc:
        raise DutyError(f"cannot read {path}: {exc}") from exc
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise DutyError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise DutyError(f"{path}: complex data, a transient was expected")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            words = line.split()
            names.append(words[1].lower())
    if count is None or points is None or len(names) != count:
        raise DutyError(f"{path}: garbled header ({len(names)} names, {count} variables)")
    data = np.frombuffer(blob[marker + len("Binary:\n"):], dtype="<f8")
    if data.size != count * points or points < 3:
        raise DutyError(f"{path}: {data.size} values, {count} x {points} expected")
    data = data.reshape(points, count)
    if names[0] != "time":
        raise DutyError(f"{path}: the first vector is {names[0]}, not time")
    # ngspice writes a time point twice at some breakpoints; the later copy is kept
    keep = np.append(np.diff(data[:, 0]) != 0, True)
    data = data[keep]
    out = {}
    for k, name in enumerate(names):
        # v(node) and node are the same vector
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        out[name] = data[:, k]
    measure._check(out["time"], data[:, 1] if count > 1 else out["time"])
    return out


# Clock figures

def _window(t, v, start, stop):
    t, v = measure._check(t, v)
    if not (t[0] <= start < stop <= t[-1] * (1 + 1e-12)):
        raise DutyError(f"window {start:.4e} to {stop:.4e} s lies outside the run "
                        f"({t[0]:.4e} to {t[-1]:.4e} s)")
    return t, v


def duty_cycle(t, v, level, stop, periods):
    """High time over the last `periods` whole periods that end at or before stop, from the
    crossings of level, as a fraction."""
    t, v = measure._check(t, v)
    if periods < 1:
        raise DutyError(f"periods must be at least 1, not {periods}")
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    rises = rises[rises <= stop]
    if rises.size < periods + 1:
        raise DutyError(f"{max(rises.size - 1, 0)} whole periods before {stop:.4e} s, {periods} wanted")
    rises = rises[-(periods + 1):]
    inner = falls[(falls > rises[0]) & (falls < rises[-1])]
    if inner.size != periods:
        raise DutyError(f"{periods} periods but {inner.size} falling crossings inside them")
    if np.any(inner <= rises[:-1]) or np.any(inner >= rises[1:]):
        raise DutyError("falling and rising crossings do not alternate")
    return float(np.sum(inner - rises[:-1]) / (rises[-1] - rises[0]))


def mean_value(t, v, start, stop):
    """Time average of v over [start, stop]."""
    t, v = _window(t, v, start, stop)
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vw, tw) / (stop - start))


def edge_times(t, v, low, high, start, stop):
    """Mean 20-80 % style rise and fall times between the levels low and high, over the
    edges inside [start, stop]. Each rising edge is timed from its low crossing to the next
    high crossing, each falling edge from its high crossing to the next low crossing."""
    t, v = _window(t, v, start, stop)
    if not low < high:
        raise DutyError(f"low level {low:g} is not below high level {high:g}")
    out = []
    for first_level, second_level, edge in ((low, high, "rise"), (high, low, "fall")):
        firsts = measure.crossings(t, v, first_level, edge)
        seconds = measure.crossings(t, v, second_level, edge)
        span = _mean_span(firsts[(firsts >= start) & (firsts <= stop)], seconds, stop)
        if span is None:
            raise DutyError(f"no whole {edge} edge in the window")
        out.append(span)
    return tuple(out)


def delay(t, source, target, level, start, stop):
    """Mean delay from each rising crossing of source to the next rising crossing of target."""
    t, source = _window(t, source, start, stop)
    _, target = measure._check(t, target)
    begins = measure.crossings(t, source, level, "rise")
    ends = measure.crossings(t, target, level, "rise")
    span = _mean_span(begins[(begins >= start) & (begins <= stop)], ends, stop)
    if span is None:
        raise DutyError("no source edge followed by a target edge in the window")
    return span


def _mean_span(begins, ends, stop):
    """Mean time from each begin to the first end after it, over the begins whose end comes
    no later than stop; None when there is none."""
    spans = []
    for time in begins:
        after = ends[ends > time]
        if after.size and after[0] <= stop:
            spans.append(after[0] - time)
    return float(np.mean(spans)) if spans else None


# Trim codes

def signed(code):
    """Signed trim value of an offset-binary code 0 to 63. An end code of 0 reads -32: the
    search saturated below -31, a code that cannot be applied."""
    if not 0 <= code <= TOP:
        raise DutyError(f"code {code} outside 0 to {TOP}")
    return code - MID


def pins(code):
    """TRIM5..TRIM0 as the logic drives them for an offset-binary code: sign and magnitude,
    TRIM5 = 1 for a positive code, and 0 applied as magnitude 0."""
    if not 0 <= code <= TOP:
        raise DutyError(f"code {code} outside 0 to {TOP}")
    if code >= MID:
        return code
    return (MID - code) & 0x1F


class Search:
    """Successive approximation on the offset-binary code, one polarity. Each decision is
    'above' (duty of CLKOUT above 50 %) or not; an above decision rejects the trial bit."""

    def __init__(self):
        self.result = 0
        self.trial = BITS - 1
        self.applied = MID
        self.history = []

    @property
    def done(self):
        return self.trial < 0

    def decide(self, above):
        if self.done:
            raise DutyError("the search has taken its six decisions")
        self.history.append((self.applied, bool(above)))
        self.result = self.result if above else self.applied
        self.trial -= 1
        if not self.done:
            self.applied = self.result | (1 << self.trial)
        return self.applied

    @property
    def end(self):
        if not self.done:
            raise DutyError("the search is not finished")
        return self.result


def above_from_dhi(dhi, chop):
    """DHI means 'duty above 50 %' with CHOP low and the opposite with CHOP high."""
    return bool(dhi) ^ bool(chop)


def saturated(code):
    return code in (0, TOP)


def final_code(first, second):
    """The code the logic applies after both polarities, and TRIM_FAIL. A saturated end
    keeps its end of the range (code 1 or 63), the first polarity's first; otherwise the
    two end codes are averaged, rounding half up."""
    for end in (first, second):
        if not 0 <= end <= TOP:
            raise DutyError(f"end code {end} outside 0 to {TOP}")
    for end in (first, second):
        if saturated(end):
            return (1 if end == 0 else TOP), True
    return (first + second + 1) >> 1, False


def range_left(code):
    """Codes left to the end of the trim range from an applied code."""
    value = signed(code)
    return (TOP - MID) - abs(value)


def worst_error(values, target=50.0):
    """Key and size of the value furthest from target, for a dict of duty figures in %."""
    if not values:
        raise DutyError("no values to pick the worst of")
    key = max(values, key=lambda k: abs(values[k] - target))
    return key, abs(values[key] - target)


def balance_point(points):
    """Duty at which the detector's input difference crosses zero, interpolated between the
    two nearest (difference, duty) points on either side; None when no pair brackets it."""
    ordered = sorted(points)
    for (low_diff, low_duty), (high_diff, high_duty) in zip(ordered, ordered[1:]):
        if low_diff <= 0 <= high_diff and high_diff > low_diff:
            return low_duty + (high_duty - low_duty) * (0 - low_diff) / (high_diff - low_diff)
    return None
