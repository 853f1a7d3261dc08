"""Waveform helpers for the bench scripts"""
import math


def read_wrdata(path):
    """Columns of a wrdata file by lower-case name, written with wr_singlescale and
    wr_vecnames."""
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise ValueError("%s: fewer than two data rows" % path)
    names = [n.lower() for n in lines[0]]
    cols = {n: [] for n in names}
    for i, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise ValueError("%s: line %d has %d fields, the header %d"
                             % (path, i, len(row), len(names)))
        for n, x in zip(names, row):
            v = float(x)
            if not math.isfinite(v):
                raise ValueError("%s: line %d holds %s" % (path, i, x))
            cols[n].append(v)
    t = cols.get("time")
    if t is None:
        raise ValueError("%s: no time column" % path)
    if any(b < a for a, b in zip(t, t[1:])):
        raise ValueError("%s: time goes backwards" % path)
    return cols


def read_numbers(path, count):
    """The first line of a file as exactly `count` numbers."""
    with open(path) as f:
        fields = f.readline().split()
    if len(fields) != count:
        raise ValueError("%s: expected %d numbers, found %r" % (path, count, fields))
    vals = [float(x) for x in fields]
    if not all(math.isfinite(v) for v in vals):
        raise ValueError("%s: not finite: %r" % (path, fields))
    return vals


def crossings(t, v, level, direction):
    """Times where v crosses level, linearly interpolated. direction: 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError("direction must be rise or fall, not %r" % direction)
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if direction == "rise" and a < level <= b or direction == "fall" and a > level >= b:
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def value_at(t, v, ts):
    """v at time ts, linearly interpolated; ts must lie within the run."""
    if not t or ts < t[0] or ts > t[-1]:
        raise ValueError("time %g is outside the run" % ts)
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= ts:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (ts - t[lo]) / (t[hi] - t[lo])


def logic_level(v, vdd):
    """1 above 0.6 VDD, 0 below 0.4 VDD, None between (counted as wrong)."""
    if v > 0.6 * vdd:
        return 1
    if v < 0.4 * vdd:
        return 0
    return None
