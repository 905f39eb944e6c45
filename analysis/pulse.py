"""Post of the bench pulse: rise, peaking time and gain of fuku_channel at 100 fC."""

import argparse
import math
import re
import sys

import numpy as np

from analysis.post import print_figures, run_file

FILE = "pulse.txt"
COLUMNS = ("time", "v(out)", "v(xdut.csa_out)")
MIN_ROWS = 10
BASELINE_S = 5e-9        # the baseline window before t0
MIN_BASELINE_SAMPLES = 3
MIN_STEP_V = 1e-3        # a step smaller than 1 mV is no step
END_TOL_S = 1e-15        # data may end this much before the window's end (rounding of ns to s)

_NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _number(text, where):
    """A finite number written as a decimal, or ValueError naming where it stood."""
    if not _NUMBER.match(text):
        try:
            float(text)
        except ValueError:
            raise ValueError(f"{where}: not a number: {text!r}") from None
        raise ValueError(f"{where}: not finite: {text!r}")
    return float(text)


def read_wave(text, columns=COLUMNS):
    """The columns of a wrdata file: dict name -> numpy array, found by header name.

    `columns` must all be there, `time` among them, strictly increasing.
    """
    rows = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError("empty file")
    n, names = rows[0]
    if any(_NUMBER.match(name) for name in names):
        raise ValueError(f"line {n}: no header (want {' '.join(columns)})")
    if len(set(names)) != len(names):
        raise ValueError(f"line {n}: a column named twice")
    missing = [c for c in dict.fromkeys(("time",) + tuple(columns)) if c not in names]
    if missing:
        raise ValueError(f"line {n}: no column {', '.join(missing)}")
    data = []
    for n, fields in rows[1:]:
        if len(fields) != len(names):
            raise ValueError(f"line {n}: {len(fields)} fields, header has {len(names)}")
        data.append([_number(f, f"line {n}") for f in fields])
    if len(data) < MIN_ROWS:
        raise ValueError(f"{len(data)} rows; at least {MIN_ROWS} needed")
    table = np.array(data, dtype=float)
    t = table[:, names.index("time")]
    bad = np.nonzero(np.diff(t) <= 0.0)[0]
    if bad.size:
        k = bad[0] + 1
        raise ValueError(f"row {k + 1}: time {t[k]:g} s not after {t[k - 1]:g} s")
    return {name: table[:, i] for i, name in enumerate(names)}


def _check(t, v, t0, t_end=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and voltage must be flat and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("a time or voltage is not finite")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    if not math.isfinite(t0) or (t_end is not None and not (math.isfinite(t_end) and t_end > t0)):
        raise ValueError(f"window [{t0}, {t_end}] s is not a window")
    return t, v


def _window(t, t0, t_end):
    """Indices of the samples in [t0, t_end]; at least 3, and the data must reach t_end."""
    if t[-1] < t_end - END_TOL_S:
        raise ValueError(f"data end at {t[-1] * 1e9:g} ns, before the window's end "
                         f"{t_end * 1e9:g} ns")
    idx = np.nonzero((t >= t0) & (t <= t_end))[0]
    if idx.size < 3:
        raise ValueError(f"{idx.size} samples in [{t0 * 1e9:g}, {t_end * 1e9:g}] ns")
    return idx


def baseline(t, v, t0):
    """Mean of v over [t0 - 5 ns, t0)."""
    t, v = _check(t, v, t0)
    inside = (t >= t0 - BASELINE_S) & (t < t0)
    count = int(np.count_nonzero(inside))
    if count < MIN_BASELINE_SAMPLES:
        raise ValueError(f"{count} samples in the baseline window "
                         f"[{(t0 - BASELINE_S) * 1e9:g}, {t0 * 1e9:g}) ns; "
                         f"at least {MIN_BASELINE_SAMPLES} needed")
    return float(np.mean(v[inside]))


def peak(t, v, t0, t_end):
    """(time from t0, value) of the greatest v in [t0, t_end], refined by a parabola."""
    t, v = _check(t, v, t0, t_end)
    idx = _window(t, t0, t_end)
    k = idx[int(np.argmax(v[idx]))]
    if k == idx[0] or k == idx[-1]:
        where = "first" if k == idx[0] else "last"
        raise ValueError(f"the greatest sample, {v[k]:g} V at {t[k] * 1e9:g} ns, is the window's "
                         f"{where}: no peak in [{t0 * 1e9:g}, {t_end * 1e9:g}] ns")
    # v = v1 + b x + a x^2 through the sample and its neighbours, x = t - t[k] in ns.
    x0, x2 = (t[k - 1] - t[k]) * 1e9, (t[k + 1] - t[k]) * 1e9
    d0, d2 = v[k - 1] - v[k], v[k + 1] - v[k]
    a = (d2 / x2 - d0 / x0) / (x2 - x0)
    b = d0 / x0 - a * x0
    if not a < 0.0:                       # flat top: the sample itself
        return float(t[k] - t0), float(v[k])
    x = min(max(-b / (2.0 * a), x0), x2)
    return float(t[k] + x * 1e-9 - t0), float(v[k] + b * x + a * x * x)


def step(t, v, t0, t_end, sense=-1):
    """(baseline, extreme, size > 0) of a step of the given sense in [t0, t_end].

    The extreme is the least v for sense -1 (a falling step), the greatest for +1. The step
    must be at least 1 mV and larger than any excursion of the other sense.
    """
    if sense not in (-1, 1):
        raise ValueError(f"sense {sense}; must be -1 or +1")
    t, v = _check(t, v, t0, t_end)
    base = baseline(t, v, t0)
    idx = _window(t, t0, t_end)
    y = sense * (v[idx] - base)
    k = idx[int(np.argmax(y))]
    size = float(np.max(y))
    other = float(-np.min(y))
    name = "falling" if sense < 0 else "rising"
    if size < MIN_STEP_V:
        raise ValueError(f"{name} step {size * 1e3:.4g} mV; "
                         f"at least {MIN_STEP_V * 1e3:g} mV needed")
    if not size > other:
        raise ValueError(f"wrong sense: {name} step {size * 1e3:.4g} mV, but "
                         f"{other * 1e3:.4g} mV the other way")
    return base, float(v[k]), size


def _crossing(t, y, start, level):
    """Time of the first crossing of y up through level at or after index start, interpolated."""
    above = np.nonzero(y[start:] >= level)[0]
    if above.size == 0:
        return None, None
    k = start + int(above[0])
    if k == 0 or y[k - 1] >= level:
        return None, None
    frac = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + frac * (t[k] - t[k - 1])), k


def rise_10_90(t, v, t0, t_end, sense=-1):
    """t90 - t10 of the step from the baseline to the extreme in [t0, t_end]."""
    base, _, size = step(t, v, t0, t_end, sense)
    t, v = _check(t, v, t0, t_end)
    y = sense * (v - base)
    first = int(np.nonzero(t >= t0)[0][0])
    t10, k10 = _crossing(t, y, first, 0.1 * size)
    if t10 is None:
        raise ValueError(f"no crossing of 10 % of the step after {t0 * 1e9:g} ns")
    t90, _ = _crossing(t, y, k10, 0.9 * size)
    if t90 is None:
        raise ValueError(f"no crossing of 90 % of the step after {t10 * 1e9:g} ns")
    return t90 - t10


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(f"usage: {message}")


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not finite: {text}")
    return value


FIGURES = ("rise_ns", "peak_ns", "gain_mv_fc", "out_baseline_v", "csa_step_mv")


def measure(wave, t0_ns=10.0, end_ns=150.0, charge_fc=100.0):
    """The five figures, each measured on its own: ([(name, value)] in print order of those
    measured, [(name, reason)] of those that could not be)."""
    if not charge_fc > 0.0:
        raise ValueError(f"charge {charge_fc} fC; must be positive")
    t0, t_end = t0_ns / 1e9, end_ns / 1e9
    t, out, csa = wave["time"], wave["v(out)"], wave["v(xdut.csa_out)"]
    got, missed = {}, []

    def attempt(name, how):
        try:
            got[name] = how()
        except ValueError as e:
            missed.append((name, str(e)))

    # positive charge: the CSA output falls by a step, the shaped output rises to a peak
    attempt("rise_ns", lambda: rise_10_90(t, csa, t0, t_end, sense=-1) * 1e9)
    attempt("csa_step_mv", lambda: step(t, csa, t0, t_end, sense=-1)[2] * 1e3)
    attempt("out_baseline_v", lambda: baseline(t, out, t0))
    if "out_baseline_v" in got:
        out_base = got["out_baseline_v"]
        try:
            t_peak, v_peak = peak(t, out, t0, t_end)
            got["peak_ns"] = t_peak * 1e9
        except ValueError as e:
            missed.append(("peak_ns", str(e)))
            # with no peak in a faulted run, the gain is taken at the window's greatest sample
            idx = _window(t, t0, t_end)
            v_peak = float(np.max(out[idx]))
        if v_peak > out_base:
            got["gain_mv_fc"] = (v_peak - out_base) * 1e3 / charge_fc
        else:
            missed.append(("gain_mv_fc", f"output peak {v_peak:g} V is not above its baseline {out_base:g} V"))
    else:
        missed += [("peak_ns", "no output baseline"), ("gain_mv_fc", "no output baseline")]
    return [(n, got[n]) for n in FIGURES if n in got], missed


CSA_FILE = "csa.txt"
CSA_COLUMNS = ("time", "v(csa_out)")
CSA_FIGURES = ("rise_ns", "csa_step_mv", "csa_gain_mv_fc")


def measure_csa(wave, t0_ns=10.0, end_ns=150.0, charge_fc=100.0):
    """The CSA block's own figures, from its output alone: [(name, value)]. Any that cannot be
    measured is a ValueError."""
    if not charge_fc > 0.0:
        raise ValueError(f"charge {charge_fc} fC; must be positive")
    t0, t_end = t0_ns / 1e9, end_ns / 1e9
    t, csa = wave["time"], wave["v(csa_out)"]
    rise = rise_10_90(t, csa, t0, t_end, sense=-1) * 1e9
    size = step(t, csa, t0, t_end, sense=-1)[2] * 1e3
    return [("rise_ns", rise), ("csa_step_mv", size), ("csa_gain_mv_fc", size / charge_fc)]


def main(argv=None):
    ap = _Parser(prog="python -m analysis.pulse", description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=None, help="the bench's run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--t0-ns", type=_finite, default=10.0)
    ap.add_argument("--end-ns", type=_finite, default=150.0)
    ap.add_argument("--charge-fc", type=_finite, default=100.0)
    ap.add_argument("--may-fail", default="", help="figures a faulted run may miss, comma-separated")
    ap.add_argument("--csa", action="store_true", help="the CSA block alone: csa.txt, v(csa_out)")
    path = FILE
    try:
        a = ap.parse_args(sys.argv[1:] if argv is None else argv)
        if a.csa:
            if a.may_fail:
                raise ValueError("--may-fail is for the channel's figures, not --csa")
            path, text = run_file(a.dir, CSA_FILE)
            print_figures(measure_csa(read_wave(text, CSA_COLUMNS), a.t0_ns, a.end_ns, a.charge_fc))
            return 0
        path, text = run_file(a.dir, FILE)
        may_fail = [n for n in a.may_fail.split(",") if n]
        unknown = [n for n in may_fail if n not in FIGURES]
        if unknown:
            raise ValueError(f"--may-fail names {', '.join(unknown)}, not a figure of {', '.join(FIGURES)}")
        figures, missed = measure(read_wave(text), a.t0_ns, a.end_ns, a.charge_fc)
        fatal = [(n, why) for n, why in missed if n not in may_fail]
        if fatal:
            raise ValueError("; ".join(f"{n}: {why}" for n, why in fatal))
    except ValueError as e:
        path = getattr(e, "path", path)
        print(f"pulse: {path}: {e}", file=sys.stderr)
        return 1
    for name, why in missed:
        print(f"pulse: {path}: {name} not measured (may fail): {why}", file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
