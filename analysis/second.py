"""Second calculations of the pulse bench's figures at tt (issue: step 3 and the first benches of
step 4): each simulated figure against a hand calculation from step-2 sizing, tightly enough to
catch a factor of 2 or a swapped edge.

    build/venv/bin/python -m analysis.second [--spec build/signoff/channel/spec] [--sizes design/sizes.json]

Reads signoff's spec/values.csv (rows gain and rise, corner tt, netlist schematic), the trim_code
lines of the pulse and linearity runs' logs (spec/pulse/CORNER/run.log,
spec/linearity/CORNER/run.log), and the predictions in design/sizes.json (make sizes):
- gain: measured gain_mv_fc against Q/Cf x the charge kept on Cf x C1/C2 x the band-pass's peak
  (pole-zero included), within 30 %;
- rise: the measured 10-90 % of the CSA output against the root sum of squares of its closed
  loop's bandwidth-limited rise and the follower's slew-limited rise, within 30 %. The root sum
  of squares was chosen after the first bench run (issue: the netlist of step 3, its pulse and linearity): the larger of the two alone, the
  earlier hand figure, was 26 to 37 % under the measured rise at tt, ss and ff;
- trim code: the code that the trim search chose, in both benches, equals sizing's code at tt.
  The codes at ss and ff are printed beside sizing's, and gate nothing.
Prints one line a comparison and `second: N of 3 agree`. Exits 1 when one does not agree, or when
an input is missing or garbled.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
GAIN_TOL = 0.30
RISE_TOL = 0.30
_CODE = re.compile(r"^trim_code\s*=\s*(\S+)\s*$", re.M)


class SecondError(ValueError):
    pass


def _number(value, what):
    try:
        x = float(value)
    except (TypeError, ValueError):
        raise SecondError(f"{what} is {value!r}, not a number") from None
    if not math.isfinite(x):
        raise SecondError(f"{what} is {value!r}, not finite")
    return x


def read_values(text, corner=CORNER):
    """{row: value} of the schematic's rows at one corner, from signoff's values.csv."""
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:5] != ["row", "where", "value", "unit", "netlist"]:
        raise SecondError("values.csv: no header row,where,value,unit,netlist")
    out = {}
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != 5:
            raise SecondError(f"values.csv line {k}: {len(r)} fields, not 5")
        if r[1] == corner and r[4] == "schematic":
            if r[0] in out:
                raise SecondError(f"values.csv: row {r[0]} at {corner} twice")
            out[r[0]] = _number(r[2], f"values.csv row {r[0]} at {corner}")
    return out


def read_code(text, where):
    """The one trim_code of a run's log, a whole number from 0 to 3."""
    found = _CODE.findall(text)
    if len(found) != 1:
        raise SecondError(f"{where}: {len(found)} trim_code lines, not 1")
    x = _number(found[0], f"{where}: trim_code")
    if x != int(x) or not 0 <= x <= 3:
        raise SecondError(f"{where}: trim_code {found[0]} is not a code from 0 to 3")
    return int(x)


def deviation(measured, hand):
    """measured / hand - 1; both must be positive."""
    if not (measured > 0 and hand > 0):
        raise SecondError(f"measured {measured} and hand {hand} must both be positive")
    return measured / hand - 1.0


def hand_gain(p):
    """mV/fC: Q/Cf x charge kept x C1/C2 x the band-pass's peak (1 fC over Cf in pF gives mV)."""
    need = ("c_f_pf", "csa_deficit", "gain_c1_c2", "shaper_peak")
    parts = [_number(p.get(k), f"sizes.json predicted.{CORNER}.{k}") for k in need]
    c_f, kept, c12, peak = parts
    if c_f <= 0:
        raise SecondError("Cf must be positive")
    return (1.0 / c_f) * kept * c12 * peak, parts


def hand_rise(p):
    """ns: the root sum of squares of the bandwidth-limited and the slew-limited 10-90 % rise."""
    bw = _number(p.get("rise_bw_ns"), f"sizes.json predicted.{CORNER}.rise_bw_ns")
    slew = _number(p.get("rise_slew_ns"), f"sizes.json predicted.{CORNER}.rise_slew_ns")
    if bw <= 0 or slew < 0:
        raise SecondError(f"rise parts {bw} ns and {slew} ns: the first must be positive, the second not negative")
    return math.hypot(bw, slew), bw, slew


def compare(values, predicted, codes):
    """Lines to print and the count that agree. codes: {(bench, corner): code}."""
    p = predicted[CORNER]
    lines, agree = [], 0
    gain, (c_f, kept, c12, peak) = hand_gain(p)
    if "gain" not in values:
        raise SecondError(f"values.csv: no gain at {CORNER}")
    d = deviation(values["gain"], gain)
    ok = abs(d) <= GAIN_TOL
    agree += ok
    lines.append(f"second: gain {CORNER}: measured {values['gain']:.4g} mV/fC, hand {gain:.4g} mV/fC "
                 f"(Q/Cf {1 / c_f:.4g} x kept {kept:.3g} x C1/C2 {c12:.3g} x peak {peak:.3g}), "
                 f"deviation {100 * d:+.1f} % (within {100 * GAIN_TOL:g} %): {'agrees' if ok else 'DOES NOT AGREE'}")
    rise, bw, slew = hand_rise(p)
    if "rise" not in values:
        raise SecondError(f"values.csv: no rise at {CORNER}")
    d = deviation(values["rise"], rise)
    ok = abs(d) <= RISE_TOL
    agree += ok
    lines.append(f"second: rise {CORNER}: measured {values['rise']:.4g} ns, hand {rise:.4g} ns "
                 f"(bandwidth {bw:.3g} ns, slew {slew:.3g} ns), deviation {100 * d:+.1f} % "
                 f"(within {100 * RISE_TOL:g} %): {'agrees' if ok else 'DOES NOT AGREE'}")
    want = p.get("code")
    if not isinstance(want, int) or not 0 <= want <= 3:
        raise SecondError(f"sizes.json predicted.{CORNER}.code is {want!r}, not a code from 0 to 3")
    got = {b: codes[(b, CORNER)] for b in ("pulse", "linearity")}
    ok = got["pulse"] == want and got["linearity"] == want
    agree += ok
    lines.append(f"second: trim code {CORNER}: pulse {got['pulse']}, linearity {got['linearity']}, sizing {want}: "
                 f"{'agrees' if ok else 'DOES NOT AGREE'}")
    for corner in sorted({c for _, c in codes} - {CORNER}):
        lines.append(f"second: trim code {corner} (printed, gates nothing): pulse {codes.get(('pulse', corner))}, "
                     f"linearity {codes.get(('linearity', corner))}, sizing {predicted.get(corner, {}).get('code')}")
    return lines, agree


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.second", description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=str(ROOT / "build/signoff/channel/spec"))
    ap.add_argument("--sizes", default=str(ROOT / "design/sizes.json"))
    a = ap.parse_args(sys.argv[1:] if argv is None else argv)
    spec = Path(a.spec)
    try:
        try:
            values = read_values((spec / "values.csv").read_text())
            predicted = json.loads(Path(a.sizes).read_text())["predicted"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as e:
            raise SecondError(f"cannot read: {e}") from None
        codes = {}
        for bench in ("pulse", "linearity"):
            for run in sorted((spec / bench).glob("*/run.log")) if (spec / bench).is_dir() else []:
                codes[(bench, run.parent.name)] = read_code(run.read_text(errors="replace"), str(run))
            if (bench, CORNER) not in codes:
                raise SecondError(f"no run log of {bench} at {CORNER} under {spec}")
        lines, agree = compare(values, predicted, codes)
    except SecondError as e:
        print(f"second: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    print(f"second: {agree} of 3 agree")
    return 0 if agree == 3 else 1


if __name__ == "__main__":
    sys.exit(main())
