"""INL of the shaped peak over 0 to 300 fC, the figure of the row inl."""

import re
import sys

import numpy as np

FULL_SCALE_FC = 300.0
MIN_POINTS = 7
TOL_FC = 1e-9

_BASELINE = re.compile(r"^\s*baseline_v\s*=\s*(\S+)\s*$")


def inl_pct(charges_fc, peaks_v, baseline_v):
    """INL in % of the full-scale signal (peak - baseline at 300 fC)."""
    q = np.asarray(charges_fc, dtype=float)
    v = np.asarray(peaks_v, dtype=float)
    base = np.asarray(baseline_v, dtype=float)
    if q.ndim != 1 or v.ndim != 1:
        raise ValueError("charges and peaks must be flat lists")
    if base.ndim != 0:
        raise ValueError("baseline must be one number")
    if q.size != v.size:
        raise ValueError(f"{q.size} charges but {v.size} peaks")
    if q.size < MIN_POINTS:
        raise ValueError(f"{q.size} charges; at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(v)) and np.isfinite(base)):
        raise ValueError("a charge, peak or the baseline is not finite")
    if np.unique(q).size != q.size:
        raise ValueError("a charge is repeated")
    if abs(q.min()) > TOL_FC:
        raise ValueError(f"smallest charge {q.min()} fC; must be 0 fC")
    if abs(q.max() - FULL_SCALE_FC) > TOL_FC:
        raise ValueError(f"largest charge {q.max()} fC; must be {FULL_SCALE_FC:g} fC")

    # the baseline is taken off every point, and stays out of the divisor
    signal = v - base
    full_scale = float(signal[np.argmax(q)])
    if not full_scale > 0.0:
        raise ValueError(f"signal at {FULL_SCALE_FC:g} fC is {full_scale} V; must be positive")

    a = np.column_stack([q, np.ones_like(q)])
    coef, *_ = np.linalg.lstsq(a, signal, rcond=None)
    deviation = np.max(np.abs(signal - a @ coef))
    return float(deviation / full_scale * 100.0)


def read_points(text):
    """Parse the CLI file: returns (charges_fc, peaks_v, baseline_v)."""
    charges, peaks, baseline = [], [], None
    for n, line in enumerate(text.splitlines(), start=1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        m = _BASELINE.match(body)
        if m:
            if baseline is not None:
                raise ValueError(f"line {n}: a second baseline_v")
            try:
                baseline = float(m.group(1))
            except ValueError:
                raise ValueError(f"line {n}: unparsed: {line!r}") from None
            continue
        fields = body.split()
        if len(fields) != 2:
            raise ValueError(f"line {n}: unparsed: {line!r}")
        try:
            charges.append(float(fields[0]))
            peaks.append(float(fields[1]))
        except ValueError:
            raise ValueError(f"line {n}: unparsed: {line!r}") from None
    if baseline is None:
        raise ValueError("no baseline_v line")
    return charges, peaks, baseline


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m analysis.inl FILE", file=sys.stderr)
        return 2
    try:
        with open(args[0], encoding="utf-8") as f:
            text = f.read()
        value = inl_pct(*read_points(text))
    except (OSError, UnicodeDecodeError, ValueError) as exc:
        print(f"inl: {args[0]}: {exc}", file=sys.stderr)
        return 1
    print(f"inl_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
