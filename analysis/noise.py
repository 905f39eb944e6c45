"""Post of the bench noise: ENC of fuku_channel from .noise and the transient's gain."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from analysis import spicenet
from analysis.post import RunFileError, number, print_figures, run_file

ROOT = Path(__file__).resolve().parents[1]
TOTALS = "noise_totals.txt"
LOG = "run.log"
CELLS = "cells.spice"
DECK = "run.sp"
TOP_CELL = "fuku_channel"
DUT = "xdut"
BLOCKS = ("csa", "bias", "shaper", "follower", "rebalance")
SHOT = "rshot"
T0 = 300.15                  # K, where the bench's gshot makes rshot's noise 2 q I
Q = 1.602176634e-19          # C
SUM_TOL = 1e-6               # device totals' squares against onoise_total^2, relative
RES_CELL = "sky130_fd_pr__res_xhigh_po"
REPLICA_V = 0.01             # V across each replica resistor

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
_HEAD = re.compile(r"^r\.(.+?)(?:\.x0)?\.rend([12])$")


class NoiseError(ValueError):
    pass


def _value(text, where):
    return number(text, where, NoiseError)


def read_totals(text):
    """{name: value} of noise_totals.txt: one `name = number` a line, each name once, every value
    finite and not negative; onoise_total must be there."""
    out = {}
    for k, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        m = _LINE.match(line)
        if not m:
            raise NoiseError(f"{TOTALS} line {k}: not `name = number`: {line.strip()!r}")
        name, x = m[1].lower(), _value(m[2], f"{TOTALS} line {k} ({m[1]})")
        # the kit's model gives a fully-on nfet_g5v0d10v5 negative thermal noise
        if x < 0:
            raise NoiseError(f"{TOTALS} line {k}: {m[1]} is negative ({x:g}): a device with negative noise")
        if name in out:
            raise NoiseError(f"{TOTALS} line {k}: {m[1]} twice")
        out[name] = x
    if "onoise_total" not in out:
        raise NoiseError(f"{TOTALS}: no onoise_total")
    return out


def device_totals(totals):
    """{device: rms V} of the output noise: the onoise_total_* names that are not a part of another
    (a MOS's `.id`, `.1overf` ...; a resistor's `_thermal`, `_1overf`). Their squares must add up to
    onoise_total^2."""
    names = {n[len("onoise_total") + 1:]: v for n, v in totals.items()
             if n.startswith("onoise_total") and n != "onoise_total"}
    bad = [n for n in names if not n]
    if bad:
        raise NoiseError(f"{TOTALS}: a name onoise_total followed by nothing")

    def is_part(name):
        for i, ch in enumerate(name):
            if ch in "._" and i > 0 and name[:i] in names:
                return True
        return False

    devices = {n: v for n, v in names.items() if not is_part(n)}
    if not devices:
        raise NoiseError(f"{TOTALS}: no device's output noise")
    total = totals["onoise_total"]
    s2 = sum(v * v for v in devices.values())
    if abs(s2 - total * total) > SUM_TOL * max(total * total, 1e-300):
        raise NoiseError(f"{TOTALS}: the devices' squares add up to {math.sqrt(s2):.6g} V, onoise_total is "
                         f"{total:.6g} V: a device part not recognised")
    return devices


def part_of(device, dut=DUT):
    """The channel's part a device belongs to (csa_in for m.xdut.xcsa.xin.xm1.m..., or
    m.xdut.xcsa_in.xm1.m... in a flat netlist), or the bench element itself (rshot)."""
    kind, _, path = device.partition(".")
    if not path:
        return device
    first, _, rest = path.partition(".")
    if first == dut and rest:
        names = [n[1:] if n.startswith("x") else n for n in rest.split(".")]
        if names[0] in BLOCKS and len(names) > 2:
            return f"{names[0]}_{names[1]}"
        return names[0]
    return path if kind in ("m", "r", "c") else device


def heads(devices, dut=DUT):
    """{resistor path inside the dut: (rend1, rend2) rms V} of every res_xhigh_po's two heads."""
    found = {}
    for name, v in devices.items():
        m = _HEAD.match(name)
        if not m or not m[1].startswith(dut + "."):
            continue
        found.setdefault(m[1][len(dut) + 1:], {})[m[2]] = v
    for path, pair in found.items():
        if set(pair) != {"1", "2"}:
            raise NoiseError(f"{TOTALS}: resistor {dut}.{path} has head rend{''.join(pair)} only")
    return {p: (h["1"], h["2"]) for p, h in found.items()}


def geometries(cells_text, paths, top=TOP_CELL):
    """{path: (width_um, length_um)} of the res_xhigh_po paths, from the netlist."""
    try:
        found = spicenet.resistors(spicenet.leaves(spicenet.parse(cells_text), top))
    except spicenet.NetlistError as e:
        raise NoiseError(f"{CELLS}: {e}") from None
    table = {p: (w, l) for p, w, l in found}
    missing = sorted(p for p in paths if p not in table)
    if missing:
        raise NoiseError(f"{CELLS}: no res_xhigh_po at {', '.join(missing[:3])}"
                         + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    return {p: table[p] for p in paths}


def header(deck_text):
    """(the lines of run.sp before `.include cells.spice`, the run's temperature in C)."""
    lines = deck_text.splitlines()
    cut = next((i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    if cut is None:
        raise NoiseError(f"{DECK}: no line `.include cells.spice`")
    temps = [line.split() for line in lines[:cut] if line.strip().lower().startswith(".temp")]
    if len(temps) != 1 or len(temps[0]) != 2:
        raise NoiseError(f"{DECK}: not one `.temp T` line before the netlist")
    return "\n".join(lines[:cut]) + "\n", _value(temps[0][1], f"{DECK}: .temp")


def replica_deck(head, geoms):
    """The replica deck: one resistor of each geometry, 10 mV across it; prints ratio_k."""
    body = ["* replica resistors: R_body / R_head of each geometry (analysis/noise.py)"]
    body += head.splitlines()[1:] if head.startswith("*") else head.splitlines()
    ctl = [".control", "op"]
    for k, (w, l) in enumerate(geoms):
        body += [f"vrep{k} a{k} 0 dc {REPLICA_V:g}", f"xrep{k} a{k} 0 0 {RES_CELL} w={w:g} l={l:g}"]
        ctl += [f"let rep{k} = (v(xrep{k}.t1) - v(xrep{k}.t2)) / (v(a{k}) - v(xrep{k}.t1))",
                f'echo "ratio_{k} = $&rep{k}"']
    return "\n".join(body + ctl + [".endc", ".end", ""])


def read_ratios(text, count):
    """[R_body / R_head] of the replica run's ratio_0 .. ratio_{count-1}, each once, positive."""
    out = []
    for k in range(count):
        found = re.findall(rf"^ratio_{k} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise NoiseError(f"replica: {len(found)} lines ratio_{k}, not 1")
        x = _value(found[0], f"replica: ratio_{k}")
        if x <= 0:
            raise NoiseError(f"replica: ratio_{k} = {x:g} is not positive")
        out.append(x)
    return out


def run_replica(head, geoms, folder):
    sys.path.insert(0, str(ROOT / "design" / "model"))
    import kit
    try:
        out = kit.run(replica_deck(head, geoms), folder, "replica.sp")
    except kit.KitError as e:
        raise NoiseError(f"replica: {e}") from None
    return read_ratios(out, len(geoms))


def read_levels(log_text):
    """(noise_base_v, noise_peak_v) of the run's log, each printed once."""
    got = []
    for name in ("noise_base_v", "noise_peak_v"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log_text, re.M)
        if len(found) != 1:
            raise NoiseError(f"{LOG}: {len(found)} lines {name}, not 1")
        got.append(_value(found[0], f"{LOG}: {name}"))
    return tuple(got)


def parts_e2(devices, head_pairs, ratios_by_path, temp_c, shot=SHOT):
    """({part: output noise^2 in V^2, each resistor's body with its part, rshot's share at T0},
    ngspice's total^2 with rshot's share at T0, the bodies' total^2, rshot's share^2)."""
    if shot not in devices:
        raise NoiseError(f"{TOTALS}: no {shot}: the bench's leakage source")
    # rshot sits at the run's temperature, but it stands for the shot noise 2 q I
    scale = T0 / (temp_c + 273.15)
    parts = {}
    for name, v in devices.items():
        p = part_of(name)
        parts[p] = parts.get(p, 0.0) + v * v * (scale if name == shot else 1.0)
    kit2 = sum(parts.values())
    shot2 = parts[part_of(shot)]
    # ngspice runs a res_xhigh_po body as a behavioural source, which has no noise, so .noise
    # counts only its two heads. Body and heads are one series branch, so we scale the heads'
    # noise by R_body / R_head.
    body2 = 0.0
    for path, (h1, h2) in head_pairs.items():
        b2 = (h1 * h1 + h2 * h2) * ratios_by_path[path] / 2.0
        p = part_of("r." + DUT + "." + path)
        parts[p] = parts.get(p, 0.0) + b2
        body2 += b2
    return parts, kit2, body2, shot2


def enc(devices, head_pairs, ratios_by_path, gain_v_e, temp_c, shot=SHOT, top=6):
    """The figures, as [(name, value)]. ratios_by_path: {resistor path: R_body / R_head}."""
    if not gain_v_e > 0:
        raise NoiseError(f"the gain is {gain_v_e:g} V a electron: the output did not rise")
    parts, kit2, body2, shot2 = parts_e2(devices, head_pairs, ratios_by_path, temp_c, shot)
    figures = [("enc_e", math.sqrt(kit2 + body2) / gain_v_e),
               ("enc_0na_e", math.sqrt(kit2 + body2 - shot2) / gain_v_e),
               ("enc_kit_e", math.sqrt(kit2) / gain_v_e),
               ("enc_bodies_e", math.sqrt(body2) / gain_v_e),
               ("noise_gain_uv_e", gain_v_e * 1e6)]
    ranked = sorted(parts.items(), key=lambda kv: (-kv[1], kv[0]))[:top]
    figures += [(f"contrib_{p}_e", math.sqrt(v) / gain_v_e) for p, v in ranked]
    return figures


def figures_from(totals_text, log_text, cells_text, head, temp_c, replica_dir, charge_fc, top=6):
    """enc()'s figures from a run's files: noise_totals.txt, the log, the netlist, the deck's header;
    with the device totals, the gain (V a electron) and {part: e, bodies included}."""
    devices = device_totals(read_totals(totals_text))
    pairs = heads(devices)
    geoms = geometries(cells_text, pairs)
    kinds = sorted(set(geoms.values()))
    by_kind = dict(zip(kinds, run_replica(head, kinds, replica_dir))) if kinds else {}
    base, peak = read_levels(log_text)
    gain = (peak - base) / (charge_fc * 1e-15) * Q
    ratios = {p: by_kind[g] for p, g in geoms.items()}
    figures = enc(devices, pairs, ratios, gain, temp_c, top=top)
    parts = {p: math.sqrt(v) / gain for p, v in parts_e2(devices, pairs, ratios, temp_c)[0].items()}
    return figures, devices, gain, parts


def measure(folder, charge_fc, top):
    path, totals_text = run_file(folder, TOTALS)
    _, log_text = run_file(folder, LOG, errors="replace")
    _, cells_text = run_file(folder, CELLS)
    _, deck_text = run_file(folder, DECK)
    head, temp_c = header(deck_text)
    replica_dir = os.path.join(os.path.dirname(path), "replica")
    return figures_from(totals_text, log_text, cells_text, head, temp_c, replica_dir, charge_fc, top)[0]


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise NoiseError(message)


def main(argv=None):
    ap = _Parser(prog="python -m analysis.noise", description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=None, help="the bench's run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--charge-fc", type=float, default=100.0)
    ap.add_argument("--top", type=int, default=6)
    try:
        a = ap.parse_args(sys.argv[1:] if argv is None else argv)
        if not (a.charge_fc > 0 and math.isfinite(a.charge_fc)) or a.top < 1:
            raise NoiseError("--charge-fc must be positive and --top at least 1")
        figures = measure(a.dir, a.charge_fc, a.top)
    except RunFileError as e:
        print(f"noise: {e.path}: {e}", file=sys.stderr)
        return 1
    except (NoiseError, KeyError) as e:
        print(f"noise: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
