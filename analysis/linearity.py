"""Post of the bench linearity: INL over 0 to 300 fC."""

import argparse
import re
import sys

from analysis.inl import MIN_POINTS, inl_pct
from analysis.post import number, run_file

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


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(f"usage: {message}")


def main(argv=None):
    ap = _Parser(prog="python -m analysis.linearity", description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=None, help="the bench's run folder (default $SIGNOFF_DIR)")
    path = FILE
    try:
        a = ap.parse_args(sys.argv[1:] if argv is None else argv)
        # Other lines are skipped, so a stray byte in them does not matter; in ours it reads as
        # U+FFFD and fails.
        path, text = run_file(a.dir, FILE, errors="replace")
        figures = measure(*read_log(text))
    except ValueError as e:
        path = getattr(e, "path", path)
        print(f"linearity: {path}: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
