"""The d_cosim check: sample's edges in ngspice against Icarus on the same stimulus."""

import argparse
import math
import re
import sys

from analysis.post import number

TOLERANCE_PERIODS = 0.1     # of a clock period, each edge against Icarus

_EDGE = re.compile(r"^(rise|fall)_(\d+)\s*=\s*(\S+)\s*$")
_COUNT = re.compile(r"^edges\s*=\s*(\S+)\s*$")
# other lines are skipped, but one of ours that does not read fails
_OURS = re.compile(r"^(rise_|fall_|edges\b)")
_ERROR = re.compile(r"(^\s*(error|fatal)\b|failed!|cannot open shared library|failed to load)",
                          re.IGNORECASE)


class EdgeError(Exception):
    """A log that cannot be read, or edges that do not match."""


def _number(text, where):
    """A finite number, or EdgeError naming where it stood."""
    return number(text, where, EdgeError)


def parse(text, name):
    """The edges of one log: a list of (direction, ns), K = 1 .. N in order."""
    edges = {}
    count = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if _ERROR.search(line):
            raise EdgeError(f"{name}, line {number}: the run says: {line}")
        if not _OURS.match(line):
            continue
        m = _EDGE.match(line)
        c = _COUNT.match(line)
        if m:
            k = int(m.group(2))
            t = _number(m.group(3), f"{name}, line {number}: {line}")
            if k in edges:
                raise EdgeError(f"{name}, line {number}: edge {k} again")
            edges[k] = (m.group(1), t)
        elif c:
            if count is not None:
                raise EdgeError(f"{name}, line {number}: a second count")
            value = _number(c.group(1), f"{name}, line {number}: {line}")
            if value != int(value) or value < 0:
                raise EdgeError(f"{name}, line {number}: not a count: {line}")
            count = int(value)
        else:
            raise EdgeError(f"{name}, line {number}: cannot read: {line}")
    if count is None:
        raise EdgeError(f"{name}: no 'edges = N' line")
    if count == 0 or not edges:
        raise EdgeError(f"{name}: no edge of sample")
    if sorted(edges) != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(edges))
        extra = sorted(set(edges) - set(range(1, count + 1)))
        raise EdgeError(f"{name}: edges = {count}, but missing {missing}, beyond it {extra}")
    out = [edges[k] for k in range(1, count + 1)]
    for k in range(1, count):
        if out[k][1] < out[k - 1][1]:
            raise EdgeError(f"{name}: edge {k + 1} comes before edge {k}")
    return out


def compare(spice, icarus, period_ns):
    """Rows (K, direction, icarus ns, spice ns, dev ns), the worst row, and the first failure."""
    if not (period_ns > 0 and math.isfinite(period_ns)):
        raise EdgeError(f"period {period_ns} ns")
    tol = TOLERANCE_PERIODS * period_ns
    rows = []
    failure = None
    for k in range(max(len(spice), len(icarus))):
        if k >= len(spice):
            failure = failure or f"edge {k + 1} ({icarus[k][0]} at {icarus[k][1]:g} ns) missing in ngspice"
            continue
        if k >= len(icarus):
            failure = failure or f"edge {k + 1} ({spice[k][0]} at {spice[k][1]:g} ns) missing in Icarus"
            continue
        (d_s, t_s), (d_i, t_i) = spice[k], icarus[k]
        dev = t_s - t_i
        rows.append((k + 1, d_i, t_i, t_s, dev))
        if d_s != d_i:
            failure = failure or f"edge {k + 1}: {d_s} in ngspice, {d_i} in Icarus"
        elif abs(dev) > tol:
            failure = failure or (f"edge {k + 1} ({d_i}): {dev:+.2f} ns from Icarus, "
                                  f"past {tol:g} ns")
    worst = max(rows, key=lambda r: abs(r[4])) if rows else None
    return rows, worst, failure


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spice", required=True)
    ap.add_argument("--icarus", required=True)
    ap.add_argument("--period-ns", type=float, required=True)
    a = ap.parse_args(argv)
    try:
        texts = []
        for path in (a.spice, a.icarus):
            try:
                with open(path, encoding="utf-8") as f:
                    texts.append(f.read())
            except OSError as e:
                raise EdgeError(f"cannot read {path}: {e.strerror}") from None
        spice = parse(texts[0], a.spice)
        icarus = parse(texts[1], a.icarus)
        rows, worst, failure = compare(spice, icarus, a.period_ns)
    except EdgeError as e:
        print(f"edges: FAIL: {e}")
        return 1
    print(f"{'K':>3} {'edge':>4} {'icarus_ns':>12} {'ngspice_ns':>12} {'dev_ns':>8}")
    for k, d, t_i, t_s, dev in rows:
        print(f"{k:>3} {d:>4} {t_i:>12.1f} {t_s:>12.1f} {dev:>+8.2f}")
    print(f"edges = {len(icarus)}")
    print(f"worst_dev_ns = {worst[4]:.2f}")
    print(f"tolerance_ns = {TOLERANCE_PERIODS * a.period_ns:g}")
    if failure:
        print(f"edges: FAIL: {failure}")
        return 1
    print("edges: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
