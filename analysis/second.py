"""Second calculations: the benches' figures at tt against hand figures from step-2 sizing."""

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
IDD_TOL = 0.10
SUM_TOL = 0.05
TERM_TOL = 0.30
DROOP_TOL = 0.25
# the step-1 model's terms (design/sizing/sizing.py, enc_terms_e) and the parts of fuku_channel whose
# .noise each stands for. The two input-device terms are one device; the load and its mirror's
# reference are one mirror with its gate filter; a trimmed resistor's switches are in series with it.
TERM_PARTS = {
    "input device": (("model: input device, thermal", "model: input device, 1/f"), ("csa_in",)),
    "CSA load": (("model: load device", "model: load mirror reference x N^2"), ("csa_load", "csa_filt_r")),
    "shaper CR resistor": (("model: shaper CR resistor (kT/C)",),
                           ("shaper_r1", "shaper_r1x", "shaper_sw1a", "shaper_sw1b")),
    "shaper RC resistor": (("model: shaper RC resistor (kT/C)",),
                           ("shaper_r2", "shaper_r2x", "shaper_sw2a", "shaper_sw2b")),
    "cascode": (("model: cascode",), ("csa_cas",)),
    "feedback": (("model: feedback resistance",), ("csa_rt", "csa_rb")),
    "leakage": (("model: detector leakage 50 nA",), ("rshot",)),
    "pole-zero resistor": (("sizing: R_pz at the amplifier's input",), ("shaper_rpz",)),
    "shaper amplifier": (("model: shaper gain stage", "sizing: shaper amplifier, wideband (unity noise gain)"),
                         ("shaper_amp_in", "shaper_amp_cas")),
    "correction source": (("model: rebalance correction source",), ()),
}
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
    # The larger of the two alone was 26 to 37 % under the measured rise at tt, ss and ff.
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


def compare_idd(measured, predicted):
    """(line, agrees): the supply bench's idd at tt against the sum of sizing's branches."""
    want = _number(predicted[CORNER].get("idd_ua"), f"sizes.json predicted.{CORNER}.idd_ua")
    d = deviation(measured, want)
    ok = abs(d) <= IDD_TOL
    return (f"second: idd {CORNER}: measured {measured:.4g} uA, sizing's branches {want:.4g} uA, deviation "
            f"{100 * d:+.1f} % (within {100 * IDD_TOL:g} %): {'agrees' if ok else 'DOES NOT AGREE'}"), ok


_FIGURE = re.compile(r"^(droop_mv|droop_hand_mv|leak_fa|c_hold_pf)\s*=\s*(\S+)\s*$", re.M)


def read_droop(text, where):
    """{droop_mv, droop_hand_mv, leak_fa, c_hold_pf} from the hold_droop run's log, each once."""
    found = {}
    for name, value in _FIGURE.findall(text):
        if name in found:
            raise SecondError(f"{where}: {name} twice")
        found[name] = _number(value, f"{where}: {name}")
    for name in ("droop_mv", "droop_hand_mv", "leak_fa", "c_hold_pf"):
        if name not in found:
            raise SecondError(f"{where}: no {name} line")
    return found


def compare_droop(d):
    """(line, agrees): the simulated droop against the one its leakage and capacitance give."""
    measured, hand = d["droop_mv"], d["droop_hand_mv"]
    if measured == 0 or hand == 0 or (measured > 0) != (hand > 0):
        ok, text = False, "the two differ in sign or one is zero"
    else:
        dev = deviation(abs(measured), abs(hand))
        ok = abs(dev) <= DROOP_TOL
        text = f"deviation {100 * dev:+.1f} % (within {100 * DROOP_TOL:g} %)"
    return (f"second: hold droop {CORNER}: measured {measured:.4g} mV over 40 ms, hand {hand:.4g} mV "
            f"({d['leak_fa']:.4g} fA x 40 ms / {d['c_hold_pf']:.4g} pF), {text}: "
            f"{'agrees' if ok else 'DOES NOT AGREE'}"), ok


def read_check(text, where):
    """enc_check.json: the fields the comparisons need, checked."""
    try:
        d = json.loads(text)
    except json.JSONDecodeError as e:
        raise SecondError(f"{where}: not JSON: {e.msg}") from None
    if not isinstance(d, dict):
        raise SecondError(f"{where}: not a table")
    for k in ("gm_in_s", "c_gate_f", "vgs_v", "vds_v", "gates"):
        _number(d.get(k), f"{where}: {k}")
    terms, parts = d.get("model_terms_e"), d.get("parts_e")
    if not isinstance(terms, list) or not all(isinstance(t, list) and len(t) == 2 for t in terms):
        raise SecondError(f"{where}: model_terms_e is not a list of [name, e]")
    if not isinstance(parts, dict):
        raise SecondError(f"{where}: no parts_e")
    d["model_terms_e"] = {str(n): _number(v, f"{where}: term {n}") for n, v in terms}
    d["parts_e"] = {str(p): _number(v, f"{where}: part {p}") for p, v in parts.items()}
    return d


def single_device(width_um, l_um, vgs, vds, folder, nf=1):
    """(g_m S, gate capacitance F with overlaps) of one nfet_01v8_lvt instance of total width width_um
    in nf fingers at tt, by ngspice."""
    sys.path.insert(0, str(ROOT / "design" / "model"))
    import kit
    inst = "@m.x1.msky130_fd_pr__nfet_01v8_lvt"
    deck = "\n".join([
        "* second: one nfet_01v8_lvt of the input device's whole width (analysis/second.py)",
        kit.header(kit.corner(CORNER)).rstrip(),
        f"vg g 0 {vgs:.6g}", f"vd d 0 {vds:.6g}",
        f"x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width_um:g} l={l_um:g} nf={nf:d}",
        ".control", "op",
        f"let one_gm = {inst}[gm]", 'echo "one_gm = $&one_gm"',
        f"let one_cgg = {inst}[cgg] + {inst}[cgso] + {inst}[cgdo] + {inst}[cgbo]", 'echo "one_cgg = $&one_cgg"',
        ".endc", ".end", ""])
    try:
        figs = kit.figures(kit.run(deck, folder, "single.sp"))
    except kit.KitError as e:
        raise SecondError(f"single device: {e}") from None
    if "one_gm" not in figs or "one_cgg" not in figs:
        raise SecondError("single device: no one_gm or one_cgg in its output")
    return figs["one_gm"], figs["one_cgg"]


def compare_sums(check, one_gm, one_cgg):
    """[(line, agrees)]: enc_check's sums against the single device's g_m and gate capacitance."""
    out = []
    for what, summed, one, unit, scale in (("g_m", check["gm_in_s"], one_gm, "mS", 1e3),
                                           ("gate capacitance", check["c_gate_f"], one_cgg, "pF", 1e12)):
        d = deviation(summed, one)
        ok = abs(d) <= SUM_TOL
        out.append((f"second: enc_check {what} {CORNER}: summed over {int(check['gates'])} devices "
                    f"{summed * scale:.4g} {unit}, one instance of their width and fingers {one * scale:.4g} {unit}, "
                    f"deviation "
                    f"{100 * d:+.1f} % (within {100 * SUM_TOL:g} %): {'agrees' if ok else 'DOES NOT AGREE'}", ok))
    return out


def compare_terms(check, count=3):
    """[(line, agrees)]: the model's `count` largest terms (TERM_PARTS' groups) against .noise's parts."""
    terms, parts = check["model_terms_e"], check["parts_e"]
    known = {n for names, _ in TERM_PARTS.values() for n in names}
    unknown = sorted(set(terms) - known)
    if unknown:
        raise SecondError(f"enc_check.json: model term {unknown[0]!r} is in no group of TERM_PARTS")
    groups = []
    for label, (names, part_names) in TERM_PARTS.items():
        model = math.sqrt(sum(terms.get(n, 0.0) ** 2 for n in names))
        groups.append((model, label, part_names))
    groups.sort(key=lambda g: (-g[0], g[1]))
    out = []
    for model, label, part_names in groups[:count]:
        if not part_names:
            raise SecondError(f"the model's term {label} ({model:.0f} e) is among its {count} largest, and no part "
                              f"of the netlist stands for it")
        missing = [p for p in part_names if p not in parts]
        if len(missing) == len(part_names):
            raise SecondError(f"enc_check.json: no part {', '.join(part_names)} for the term {label}")
        sim = math.sqrt(sum(parts.get(p, 0.0) ** 2 for p in part_names))
        d = deviation(sim, model)
        ok = abs(d) <= TERM_TOL
        out.append((f"second: ENC term {label} {CORNER}: .noise {sim:.0f} e ({', '.join(part_names)}), model "
                    f"{model:.0f} e, deviation {100 * d:+.1f} % (within {100 * TERM_TOL:g} %): "
                    f"{'agrees' if ok else 'DOES NOT AGREE'}", ok))
    return out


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
        if "idd" not in values:
            raise SecondError(f"values.csv: no idd at {CORNER}")
        more = [compare_idd(values["idd"], predicted)]
        where = spec / "enc_check" / CORNER / "enc_check.json"
        try:
            check = read_check(where.read_text(), str(where))
        except OSError as e:
            raise SecondError(f"{where}: cannot read: {e.strerror}") from None
        sizes = json.loads(Path(a.sizes).read_text())
        opts = sizes["blocks"]["csa"]["parts"]["in"]["opts"]
        nf = _number(opts.get("-nf"), "sizes.json csa.in -nf")
        width = _number(opts.get("-w"), "sizes.json csa.in -w") * nf
        # The single device keeps the fingers, because one instance of the whole width in one
        # finger gave 9 % more g_m than 112 fingers of 5 um (the kit's width terms).
        one = single_device(width, _number(opts.get("-l"), "sizes.json csa.in -l"), check["vgs_v"], check["vds_v"],
                            ROOT / "build" / "second", int(nf))
        more += compare_sums(check, *one)
        more += compare_terms(check)
        where = spec / "hold_droop" / CORNER / "run.log"
        try:
            more.append(compare_droop(read_droop(where.read_text(errors="replace"), str(where))))
        except OSError as e:
            raise SecondError(f"{where}: cannot read: {e.strerror}") from None
    except SecondError as e:
        print(f"second: {e}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for line, ok in more:
        print(line)
        agree += ok
    total = 3 + len(more)
    print(f"second: {agree} of {total} agree")
    return 0 if agree == total else 1


if __name__ == "__main__":
    sys.exit(main())
