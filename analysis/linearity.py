"""Post of the bench linearity: INL over 0 to 300 fC."""

import re
import sys

from analysis.inl import MIN_POINTS, inl_pct
from analysis.post import log_main, number

FILE = "run.log"

_OURS = re.compile(r"^(lin_point|lin_baseline)")
_BASELINE = re.compile(r"^lin_baseline_v\s*=\s*(\S+)$")
_POINT = re.compile(r"^lin_point\s+(\S+)\s+(\S+)$")


def _number(text, where):
    return number(text, where)


def read_log(text):
    """(charges_fc, peaks_v, baseline_v) from the lines of run.log that are ours."""
    charges, peaks, baseline = [], [], None
    seen = {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not _OURS.match(line):
            continue
        b = _BASELINE.match(line)
        p = _POINT.match(line)
        if b:
            if baseline is not None:
                raise ValueError(f"line {n}: a second lin_baseline_v")
            baseline = _number(b.group(1), f"line {n}")
        elif p:
            q = _number(p.group(1), f"line {n}")
            if q in seen:
                raise ValueError(f"line {n}: charge {q:g} fC again (first on line {seen[q]})")
            seen[q] = n
            charges.append(q)
            peaks.append(_number(p.group(2), f"line {n}"))
        else:
            raise ValueError(f"line {n}: cannot read: {line}")
    if baseline is None:
        raise ValueError("no lin_baseline_v line")
    if len(charges) < MIN_POINTS:
        raise ValueError(f"{len(charges)} lin_point lines; at least {MIN_POINTS} needed")
    return charges, peaks, baseline


def measure(charges, peaks, baseline):
    """[(inl_pct, %), (lin_signal_300_mv, mV)]."""
    inl = inl_pct(charges, peaks, baseline)
    top = max(range(len(charges)), key=lambda i: charges[i])    # 300 fC: inl_pct checked it
    return [("inl_pct", inl), ("lin_signal_300_mv", (peaks[top] - baseline) * 1e3)]


def main(argv=None):
    return log_main("linearity", FILE, lambda text: measure(*read_log(text)), __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
