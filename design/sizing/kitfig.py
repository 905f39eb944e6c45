"""Kit figures that sizing needs beyond design/model/devices.json, from ngspice at each corner."""
import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODEL = HERE.parent / "model"
for p in (str(MODEL), str(HERE)):
    if p not in sys.path:
        sys.path.insert(0, p)
import kit  # noqa: E402

ROOT = kit.ROOT
WORK = ROOT / "build" / "sizing" / "kitfig"
RES_WIDTHS = ("0p35", "0p69", "1p41")


class KitFigError(Exception):
    pass


# One deck a corner, run by design/model/kit.py (the kit's model lines as signoff loads them, one
# thread, seed 1), in build/sizing/kitfig/<corner>/. It prints `name = number` lines:
#
#   res_<w>_10, res_<w>_40   res_xhigh_po of width w at 10 and 40 squares, Ohm: the sheet
#                            resistance is their difference over 30 squares, the ends what is left
#   mim_10, mim_20           cap_mim_m3_1 of 10 x 10 and 20 x 20 um, F, from an ac at 1 MHz: an
#                            area and a perimeter part
#   fol_<key>_vg, _gm, _gmb, _gds
#                            an nfet_03v3_nvt follower with its source held at the level it sits at
#                            in the channel and its current set: the gate voltage that gives that
#                            current (a dc sweep of the gate in 0.5 mV, interpolated), and gm,
#                            gmbs and gds there (the body at 0 V: the follower's body effect)
#   ron_<key>                an on nfet switch, gate at vdd, source at the level it sits at, drain
#                            10 mV above: its on-resistance, Ohm
#   leak_<key>               the current out of the hold node through an off pfet switch, A: gate
#                            at vdd, its far end and its n-well together, both ends at the hold
#                            level (the buffered middle node), or the far end and the well 0.3 V
#                            lower (no buffer), as "_open"
#
# A failed run, a missing figure or a sweep that never reaches the current is an error.
def deck(entry, followers, switches, rons=None):
    """The deck of one corner. followers: {key: (w_um, l_um, nf, i_a, v_source)};
    switches: {key: (w_um, l_um, v_hold)}, pfets; rons: {key: (w_um, l_um, v_source)}."""
    rons = rons or {}
    lines = ["sizing kit figures", kit.header(entry).rstrip()]
    prints = []
    for w in RES_WIDTHS:
        wf = float(w.replace("p", "."))
        for n in (10, 40):
            lines.append(f"XR{w}_{n} r{w}_{n} 0 0 sky130_fd_pr__res_xhigh_po_{w} l={n * wf:g}")
            lines.append(f"VR{w}_{n} r{w}_{n} 0 1")
            prints.append(f"let res_{w}_{n} = -1/i(VR{w}_{n})")
    for side in (10, 20):
        lines.append(f"XC{side} c{side} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
        lines.append(f"VC{side} c{side} 0 dc 0 ac 1")
    sweeps = []
    for key, (w, l, nf, current, v_source) in followers.items():
        lines.append(f"XF{key} vdd_{key} g_{key} s_{key} 0 sky130_fd_pr__nfet_03v3_nvt w={w:g} l={l:g} nf={nf}")
        lines.append(f"VD{key} vdd_{key} 0 {entry['vdd']}")
        lines.append(f"VG{key} g_{key} 0 0")
        lines.append(f"VS{key} s_{key} 0 {v_source:g}")
        sweeps.append((key, current))
    for key, (w, l, v_hold) in switches.items():
        lines.append(f"VSG{key} sg_{key} 0 {entry['vdd']}")
        for tag, far in (("", v_hold), ("_open", v_hold - 0.3)):
            lines.append(f"XS{key}{tag} h_{key}{tag} sg_{key} m_{key}{tag} m_{key}{tag} sky130_fd_pr__pfet_01v8_lvt "
                         f"w={w:g} l={l:g}")
            lines.append(f"VH{key}{tag} h_{key}{tag} 0 {v_hold:g}")
            lines.append(f"VM{key}{tag} m_{key}{tag} 0 {far:g}")
            prints.append(f"let leak_{key}{tag} = -i(VH{key}{tag})")
    for key, (w, l, v_source) in rons.items():
        lines.append(f"XN{key} dn_{key} vg_{key} sn_{key} 0 sky130_fd_pr__nfet_01v8_lvt w={w:g} l={l:g}")
        lines.append(f"VGN{key} vg_{key} 0 {entry['vdd']}")
        lines.append(f"VSN{key} sn_{key} 0 {v_source:g}")
        lines.append(f"VDN{key} dn_{key} 0 {v_source + 0.01:g}")
        prints.append(f"let ron_{key} = 0.01/(-i(VDN{key}))")
    control = [".control", "op"] + prints
    control += [f"echo {p.split()[1]} = $&{p.split()[1]}" for p in prints]
    control += ["ac lin 1 1e6 1e6"]
    for side in (10, 20):
        control += [f"let mim_{side} = -imag(i(VC{side}))/(2*pi*1e6)", f"echo mim_{side} = $&mim_{side}"]
    for key, current in sweeps:
        inst = f"@m.xf{key}.msky130_fd_pr__nfet_03v3_nvt"
        control += [
            f"dc VG{key} -0.6 1.2 0.0005",
            f"let idr = -i(VD{key})",
            f"meas dc vgx_{key} find v(g_{key}) when idr={current:g}",
            f"echo fol_{key}_vg = $&vgx_{key}",
            f"alter VG{key} dc = $&vgx_{key}",
            "op",
            f"echo fol_{key}_id = $&{inst}[id]",
            f"echo fol_{key}_gm = $&{inst}[gm]",
            f"echo fol_{key}_gmb = $&{inst}[gmbs]",
            f"echo fol_{key}_gds = $&{inst}[gds]",
        ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def corner_figures(name, followers, switches, rons=None, work=WORK):
    rons = rons or {}
    entry = kit.corner(name)
    out = kit.run(deck(entry, followers, switches, rons), Path(work) / name)
    figs = kit.figures(out)
    need = [f"res_{w}_{n}" for w in RES_WIDTHS for n in (10, 40)] + ["mim_10", "mim_20"]
    need += [f"fol_{k}_{x}" for k in followers for x in ("vg", "id", "gm", "gmb", "gds")]
    need += [f"leak_{k}{t}" for k in switches for t in ("", "_open")]
    need += [f"ron_{k}" for k in rons]
    missing = [n for n in need if n not in figs or not math.isfinite(figs[n])]
    if missing:
        raise KitFigError(f"kitfig {name}: no figure for {', '.join(missing)}")
    res = {}
    for w in RES_WIDTHS:
        r10, r40 = figs[f"res_{w}_10"], figs[f"res_{w}_40"]
        sheet = (r40 - r10) / 30.0
        if sheet <= 0:
            raise KitFigError(f"kitfig {name}: res_xhigh_po_{w} sheet {sheet}")
        res[w] = {"sheet_ohm": sheet, "end_ohm": r10 - 10.0 * sheet}
    c10, c20 = figs["mim_10"], figs["mim_20"]
    # C = a A + p P: 100 a + 40 p = c10, 400 a + 80 p = c20
    area = (c20 - 2.0 * c10) / 200.0
    perim = (c10 - 100.0 * area) / 40.0
    fol = {}
    for k, (_, _, _, current, v_source) in followers.items():
        f = {x: figs[f"fol_{k}_{x}"] for x in ("vg", "id", "gm", "gmb", "gds")}
        if abs(f["id"] - current) > 0.02 * current:
            raise KitFigError(f"kitfig {name}: follower {k} carries {f['id']:.3g} A, not {current:.3g} A")
        f["vgs"] = f["vg"] - v_source
        fol[k] = f
    # ngspice prints a null current as -0; adding 0.0 makes it +0
    leak = {k: {"buffered_a": figs[f"leak_{k}"] + 0.0, "open_a": figs[f"leak_{k}_open"] + 0.0} for k in switches}
    ron = {k: figs[f"ron_{k}"] for k in rons}
    for k, v in ron.items():
        if v <= 0:
            raise KitFigError(f"kitfig {name}: switch {k} on-resistance {v}")
    return {"ron": ron, "res": res, "mim": {"area_f_per_um2": area, "perim_f_per_um": perim}, "followers": fol, "leak": leak,
            "vdd": entry["vdd"], "temp": entry["temp"], "res_corner": entry["res"], "cap_corner": entry["cap"]}


def mim_unit(figs, unit_um):
    """Capacitance of one square MIM unit of side unit_um at a corner's figures, F."""
    m = figs["mim"]
    return m["area_f_per_um2"] * unit_um ** 2 + m["perim_f_per_um"] * 4.0 * unit_um


def res_unit(figs, w_tag, squares):
    """Resistance of one res_xhigh_po segment of `squares` squares at width w_tag, Ohm."""
    r = figs["res"][w_tag]
    return r["sheet_ohm"] * squares + r["end_ohm"]
