"""The input device's optimum (issue: step 1, part 4) and N_opt in MOS form (eq. (3)).

pick_width: the width whose worst corner is least. least_current: the first current, in
ascending order, whose ENC is within the aim. n_opt: eq. (3) with the MOS terms grouped as the
paper groups them: per-preamplifier series (on C_DT/N + C_0), per-preamplifier parallel, and
the shared shaper, follower and detector terms, which do not grow with N.
"""
import math
from dataclasses import replace

import channel

SERIES = {"input device, thermal", "input device, 1/f", "cascode", "load device", "load mirror reference x N^2"}
PER_PREAMP_PARALLEL = {"feedback resistance", "rebalance correction source"}


def worst(values):
    """(index, value) of the greatest value; the first on a tie."""
    if not values:
        raise ValueError("worst of nothing")
    best = 0
    for i, value in enumerate(values):
        if not math.isfinite(value):
            raise ValueError(f"value {value!r} at {i} is not a number")
        if value > values[best]:
            best = i
    return best, values[best]


def pick_width(widths, enc_by_corner):
    """Index of the width whose worst-corner ENC is least; the first (narrowest) on a tie.

    enc_by_corner: {corner: [ENC at each width]}."""
    if not widths or not enc_by_corner:
        raise ValueError("no widths or no corners")
    for corner, values in enc_by_corner.items():
        if len(values) != len(widths):
            raise ValueError(f"corner {corner}: {len(values)} values for {len(widths)} widths")
    worsts = [worst([values[i] for values in enc_by_corner.values()])[1] for i in range(len(widths))]
    best = 0
    for i, value in enumerate(worsts):
        if value < worsts[best]:
            best = i
    return best


def least_current(currents, encs, aim):
    """Index of the least current whose ENC is at most aim; None if none is.

    currents need not be sorted; the least current that meets the aim wins."""
    if len(currents) != len(encs) or not currents:
        raise ValueError("currents and ENC do not pair up")
    found = None
    for i, (current, value) in enumerate(zip(currents, encs)):
        if not (math.isfinite(value) and math.isfinite(current)):
            raise ValueError(f"entry {i} is not a number")
        if value <= aim and (found is None or current < currents[found]):
            found = i
    return found


def sweep(data, point, key, currents, widths, corners):
    """{(current, corner): [ENC at each width]} for the input device `key`."""
    out = {}
    for current in currents:
        for corner in corners:
            out[(current, corner)] = [channel.total(data, replace(point, in_key=key, in_i=current, in_w=w), corner)
                                      for w in widths]
    return out


def grouped(data, point, corner):
    """A (e^2/F^2, series per preamplifier), B (e^2, parallel per preamplifier), D (e^2, shared),
    C_0 (F, the preamplifier's own input capacitance)."""
    c = channel.Corner(data, point, corner)
    parts = channel.terms(data, point, corner)
    a = sum(value for name, value in parts if name in SERIES) / c.c_in ** 2
    b = sum(value for name, value in parts if name in PER_PREAMP_PARALLEL)
    d = sum(value for name, value in parts if name not in SERIES | PER_PREAMP_PARALLEL)
    return a, b, d, c.c_in - point.c_det


def enc_split(n, c_dt, a, b, d, c0):
    """ENC (e) of N preamplifiers summed on a detector of c_dt split in N, eq. (2) in MOS form."""
    return math.sqrt(n * (a * (c_dt / n + c0) ** 2 + b) + d)


def n_opt(c_dt, a, b, c0):
    """Eq. (3) in MOS form: the N where d ENC^2 / d N = 0."""
    return c_dt * math.sqrt(a / (a * c0 ** 2 + b))
