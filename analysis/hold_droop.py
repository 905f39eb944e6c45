"""Post of the bench hold_droop: the CSA output after its real windows."""

import re
import sys

from analysis.post import log_main, number

FILE = "run.log"
GROUPS = ((10.0, (1, 2, 3, 4)), (50.0, (5, 6, 7, 8)))
GROWTH_FLOOR_MV = 0.1   # least first change, to avoid reading a settled residue as growing
END_TOL_MS = 1e-6

_OURS = re.compile(r"^(droop_window|csa_ref_v|droop_tstop_ms|droop_end_ms)\b")
_WINDOW = re.compile(r"^droop_window\s+(\S+)\s+(\S+)\s+(\S+)$")
_VALUE = re.compile(r"^(csa_ref_v|droop_tstop_ms|droop_end_ms)\s*=\s*(\S+)$")


class DroopError(ValueError):
    pass


def read_log(text):
    """({'csa_ref_v':, 'droop_tstop_ms':, 'droop_end_ms':}, {k: (us, V)}) from run.log."""
    values, windows = {}, {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not _OURS.match(line):
            continue
        v = _VALUE.match(line)
        w = _WINDOW.match(line)
        if v:
            if v.group(1) in values:
                raise DroopError(f"line {n}: a second {v.group(1)}")
            values[v.group(1)] = number(v.group(2), f"line {n}", DroopError)
        elif w:
            k = number(w.group(1), f"line {n}", DroopError)
            if k != int(k):
                raise DroopError(f"line {n}: window {w.group(1)} is not a whole number")
            k = int(k)
            if k in windows:
                raise DroopError(f"line {n}: window {k} again")
            windows[k] = (number(w.group(2), f"line {n}", DroopError), number(w.group(3), f"line {n}", DroopError))
        else:
            raise DroopError(f"line {n}: cannot read: {line}")
    for name in ("csa_ref_v", "droop_tstop_ms", "droop_end_ms"):
        if name not in values:
            raise DroopError(f"no {name} line")
    return values, windows


def measure(values, windows):
    """[(window_csa_mv, mV), (worst_window, k), (window_growth, ratio)]."""
    if values["droop_end_ms"] < values["droop_tstop_ms"] - END_TOL_MS:
        raise DroopError(f"the transient stopped at {values['droop_end_ms']:g} ms of "
                         f"{values['droop_tstop_ms']:g} ms: its bound of time points was reached")
    want = [k for _, ks in GROUPS for k in ks]
    if sorted(windows) != want:
        raise DroopError(f"windows {sorted(windows)}; want {want}")
    residue = {}
    for length, ks in GROUPS:
        for k in ks:
            if windows[k][0] != length:
                raise DroopError(f"window {k} is {windows[k][0]:g} us; want {length:g} us")
            residue[k] = (windows[k][1] - values["csa_ref_v"]) * 1e3
    worst = max(want, key=lambda k: (abs(residue[k]), -k))
    growth = 0.0
    for _, (a, b, c, d) in GROUPS:
        first = max(abs(residue[b] - residue[a]), GROWTH_FLOOR_MV)
        growth = max(growth, abs(residue[d] - residue[c]) / first)
    return [("window_csa_mv", abs(residue[worst])), ("worst_window", worst), ("window_growth", growth)]


def main(argv=None):
    return log_main("hold_droop", FILE, lambda text: measure(*read_log(text)), __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
