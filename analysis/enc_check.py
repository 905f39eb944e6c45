"""The step-1 ENC model against the .noise ENC at one corner, on signoff's netlist (DR-3)."""

import json
import math
import os
import re
import sys
from pathlib import Path

from analysis import noise, spicenet
from analysis.post import number, print_figures

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.json"
BENCH = ROOT / "benches" / "noise.sp"
INPUT_NET = "in"
TOP_CELL = "fuku_channel"
DUT = "xdut"
CHARGE_FC = 100.0


class CheckError(ValueError):
    pass


def finger_count(sizes_text):
    """The input device's finger count in sizes.json: blocks.csa.parts.in.opts -nf, a whole number."""
    try:
        nf = json.loads(sizes_text)["blocks"]["csa"]["parts"]["in"]["opts"]["-nf"]
    except (ValueError, KeyError, TypeError) as e:
        raise CheckError(f"sizes.json: no csa.in -nf ({e.__class__.__name__}: {e})") from None
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise CheckError(f"sizes.json: csa.in -nf is {nf!r}, not a whole number of fingers")
    return nf


def input_gates(netlist_text, nf, net=INPUT_NET, top=TOP_CELL):
    """The leaves whose gate is on `net` or its pieces; their count must be nf, and not zero."""
    try:
        found = spicenet.gates_on(spicenet.leaves(spicenet.parse(netlist_text), top), net)
    except spicenet.NetlistError as e:
        raise CheckError(f"netlist: {e}") from None
    if not found:
        raise CheckError(f"netlist: no device has its gate on {net} or a piece {net}__*")
    if len(found) != nf:
        raise CheckError(f"netlist: {len(found)} devices have their gate on {net} or its pieces; sizes.json "
                         f"gives the input device {nf} fingers")
    return found


def instance(leaf, dut=DUT):
    """ngspice's name of a MOS leaf inside the bench's dut: m.xdut.<path>.m<cell> for a kit device
    (a subckt that holds one M), m.xdut.<path> for a bare M element."""
    if leaf.path.split(".")[-1].startswith("m"):
        return f"m.{dut}.{leaf.path}"
    return f"m.{dut}.{leaf.path}.m{leaf.cell}"


# gate capacitance is cgg with the overlaps, as design/model/devices.py counts it
OP_FIELDS = ("gm", "cgg", "cgso", "cgdo", "cgbo")


def op_block(gates):
    """The .control block that prints each gate device's figures as in_<k>_<field> = number, and the
    first one's vgs and vds."""
    lines = [".control", "op"]
    for k, leaf in enumerate(gates):
        inst = instance(leaf)
        for f in OP_FIELDS:
            lines += [f"let enc_op = @{inst}[{f}]", f'echo "in_{k}_{f} = $&enc_op"']
    first = instance(gates[0])
    for f in ("vgs", "vds"):
        lines += [f"let enc_op = @{first}[{f}]", f'echo "in_0_{f} = $&enc_op"']
    return "\n".join(lines + [".endc"]) + "\n"


def deck(header_path, netlist_path, bench_text, gates, root=ROOT):
    """The check's deck: its title, the header and netlist, the noise bench's body, the op block."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CheckError(f"{BENCH}: no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    end = body.rfind("\n.end")
    if end < 0:
        raise CheckError(f"{BENCH}: no .end line")
    return ("* enc_check: the noise bench, then the input devices' operating point (analysis/enc_check.py)\n"
            f".include {header_path}\n.include {netlist_path}\n" + body[:end + 1] + op_block(gates) + ".end\n")


def read_op(text, count):
    """[{field: value}] of the op block's lines for count devices, each line once and finite; and
    (vgs, vds) of the first."""
    def one(name):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CheckError(f"op: {len(found)} lines {name}, not 1")
        return number(found[0], f"op: {name}", CheckError)
    devices = [{f: one(f"in_{k}_{f}") for f in OP_FIELDS} for k in range(count)]
    for k, d in enumerate(devices):
        if not d["gm"] > 0 or not d["cgg"] > 0:
            raise CheckError(f"op: device {k} has gm {d['gm']:g} S, cgg {d['cgg']:g} F: not conducting")
    return devices, (one("in_0_vgs"), one("in_0_vds"))


def deviation_pct(model, measured):
    """100 |model - measured| / measured; both must be positive."""
    if not (model > 0 and measured > 0 and math.isfinite(model) and math.isfinite(measured)):
        raise CheckError(f"model {model!r} e against .noise {measured!r} e: both must be positive")
    return 100.0 * abs(model - measured) / measured


def read_code(log_text):
    found = re.findall(r"^trim_code = (\S+)\s*$", log_text, re.M)
    if len(found) != 1 or found[0] not in ("0", "1", "2", "3"):
        raise CheckError(f"run: trim_code lines {found!r}, not one code from 0 to 3")
    return int(found[0])


def run(env=os.environ):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not env.get(name):
            raise CheckError(f"no {name}: enc_check runs under signoff")
    folder = Path(env["SIGNOFF_DIR"])
    corner, temp_c = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
    netlist_path = Path(env["SIGNOFF_NETLIST"])
    try:
        netlist_text = netlist_path.read_text()
        sizes_text = SIZES.read_text()
        bench_text = BENCH.read_text()
    except OSError as e:
        raise CheckError(f"{e.filename}: cannot read: {e.strerror}") from None
    gates = input_gates(netlist_text, finger_count(sizes_text))

    sys.path.insert(0, str(ROOT / "design" / "model"))
    import kit
    folder.mkdir(parents=True, exist_ok=True)
    try:
        out = kit.run(deck(env["SIGNOFF_HEADER"], netlist_path, bench_text, gates), folder, "enc_check.sp")
    except kit.KitError as e:
        raise CheckError(str(e)) from None
    (folder / "enc_check.log").write_text(out)
    try:
        totals_text = (folder / noise.TOTALS).read_text()
    except OSError as e:
        raise CheckError(f"{e.filename}: cannot read: {e.strerror}") from None
    head = f"* header\n.include {env['SIGNOFF_HEADER']}\n"
    try:
        figures, devices, gain, parts_e = noise.figures_from(totals_text, out, netlist_text, head, temp_c,
                                                    folder / "replica", CHARGE_FC)
    except noise.NoiseError as e:
        raise CheckError(f"noise: {e}") from None
    enc_e = dict(figures)["enc_e"]
    ops, (vgs, vds) = read_op(out, len(gates))
    gm = sum(d["gm"] for d in ops)
    cgg = sum(d["cgg"] + d["cgso"] + d["cgdo"] + d["cgbo"] for d in ops)
    names = [instance(g) for g in gates]
    missing = [n for n in names if n not in devices]
    if missing:
        raise CheckError(f"noise: no output noise of {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    in_noise = math.sqrt(sum(devices[n] ** 2 for n in names)) / gain
    code = read_code(out)

    sys.path.insert(0, str(ROOT / "design" / "sizing"))
    import sizing
    try:
        model_e, terms = sizing.model_at(corner, code, {"gm_in": gm, "c_gate": cgg}, work=folder / "model")
    except Exception as e:      # sizing's and kit's errors, and a corner sizing does not know
        raise CheckError(f"model: {e.__class__.__name__}: {e}") from None
    dev = deviation_pct(model_e, enc_e)

    # the terms and parts for analysis/second.py
    (folder / "enc_check.json").write_text(json.dumps({
        "corner": corner, "code": code, "enc_e": enc_e, "model_enc_e": model_e, "gain_v_e": gain,
        "gates": len(gates), "gm_in_s": gm, "c_gate_f": cgg, "vgs_v": vgs, "vds_v": vds,
        "model_terms_e": terms, "figures": figures,
        "parts_e": dict(sorted(parts_e.items()))}, indent=1) + "\n")
    return [("model_dev_pct", dev), ("enc_e", enc_e), ("model_enc_e", model_e), ("in_gates", len(gates)),
            ("in_gm_ms", gm * 1e3), ("in_cgg_pf", cgg * 1e12), ("in_noise_e", in_noise),
            ("in_vgs_v", vgs), ("in_vds_v", vds)]


def main():
    try:
        figures = run()
    except CheckError as e:
        print(f"enc_check: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
