"""Small-signal and noise figures of the kit's transistors at the corners of the specification."""
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))
import kit  # noqa: E402

ROOT = HERE.parents[1]
OUT = HERE / "devices.json"
WORK = ROOT / "build" / "model" / "devices"
GENERATED_BY = "make devices (python3 design/model/devices.py): generated file, do not edit"

# key: (device, L in um)
DEVICES = {
    "nfet_01v8_lvt_l0p35": ("nfet_01v8_lvt", 0.35),
    "nfet_01v8_lvt_l0p5": ("nfet_01v8_lvt", 0.5),
    "nfet_01v8_lvt_l1": ("nfet_01v8_lvt", 1.0),
    "nfet_01v8_lvt_l16": ("nfet_01v8_lvt", 16.0),
    "pfet_01v8_lvt_l0p35": ("pfet_01v8_lvt", 0.35),
    "pfet_01v8_lvt_l0p5": ("pfet_01v8_lvt", 0.5),
    "pfet_01v8_lvt_l1": ("pfet_01v8_lvt", 1.0),
    "pfet_01v8_lvt_l2": ("pfet_01v8_lvt", 2.0),
    "pfet_01v8_lvt_l4": ("pfet_01v8_lvt", 4.0),
    "pfet_01v8_lvt_l8": ("pfet_01v8_lvt", 8.0),
    "nfet_03v3_nvt_l0p5": ("nfet_03v3_nvt", 0.5),
}
VDS = {"nfet_01v8_lvt": 0.4, "pfet_01v8_lvt": 0.4, "nfet_03v3_nvt": 0.6}  # |V_DS|, V
W_UM = 10.0
NF = 2
GRID = 41                    # densities 10^(-8 + k/10) A/um, k = 0 .. 40
VGS_STEP = 0.001             # V, pass 1
F_AC = 1e6                   # Hz
F_NOISE = [10 ** (3 + i / 2) for i in range(15)]   # noise ... dec 2 1e3 1e10
F_WHITE = 1e9
F_FLAT = [10 ** (8 + i / 2) for i in range(5)]   # 1e8 .. 1e10 Hz
# Long devices: S_id rises above a few hundred MHz (the pfet at L 8 um, 0.5 uA/um, tt: gamma 0.82
# from 100 kHz to 100 MHz, 0.92 at 1 GHz, 1.80 at 3 GHz; a scratch run of one device). The nfet at
# L 16 um failed the 1 GHz reading: S_id 78 % over the least of 1e8 to 1e10 Hz at 1e-8 A/um, tt
# (devices.py --device nfet_01v8_lvt_l16 into a scratch file). Their white part is read two decades
# lower: (f_white_hz, the band it must be the least of).
WHITE_BAND = {"pfet_01v8_lvt_l4": (1e7, [10 ** (6 + i / 2) for i in range(5)]),
              "pfet_01v8_lvt_l8": (1e7, [10 ** (6 + i / 2) for i in range(5)]),
              "nfet_01v8_lvt_l16": (1e7, [10 ** (6 + i / 2) for i in range(5)])}
FLAT_TOL = 0.02              # S_id(f_white) over the least S_id of F_FLAT, less 1
F_FLICKER = (1e3, 1e4)
F_CHECK = 1e5
BOLTZMANN = 1.380649e-23     # J/K
KELVIN = 273.15

ARRAYS = ["id_a_per_um", "vgs_v", "vth_v", "vdsat_v", "gm_id_per_v", "gds_s_per_um", "cgg_f_per_um",
          "cgg_op_f_per_um", "cgd_f_per_um", "cgd_ac_f_per_um", "cdb_f_per_um", "gamma", "kf_v2_um2", "af"]
POSITIVE = ["id_a_per_um", "gm_id_per_v", "cgg_f_per_um", "cgg_op_f_per_um", "gamma", "kf_v2_um2"]
SCALARS = ["l_um", "w_um", "nf", "vds_v", "f_white_hz"]
CORNER_FIELDS = ["process", "vdd", "temp"]


class DevicesError(Exception):
    """A devices file, a run or a query that can't serve the model."""


def noise_index(freq):
    return min(range(len(F_NOISE)), key=lambda i: abs(math.log10(F_NOISE[i] / freq)))


NOISE_AT = sorted({noise_index(f) for f in (*F_FLICKER, F_CHECK, *F_FLAT, F_WHITE,
                                              *(f for w, band in WHITE_BAND.values() for f in (w, *band)))})


def white_band(key):
    """(f_white_hz, the frequencies at which S_id must be no less than at f_white) of a key."""
    return WHITE_BAND.get(key, (F_WHITE, F_FLAT))


# `make devices` (python3 design/model/devices.py) writes design/model/devices.json. For each corner
# of kit.corners() and each device of DEVICES, one ngspice run in build/model/devices/<corner>_<key>/
# (one thread, the kit's model header as signoff loads it, seed 1) does two passes in one .control block:
#
#   pass 1  a dc sweep of V_GS from -vdd to vdd in 1 mV gives I_D(V_GS); for each grid density
#           1e-8 .. 1e-4 A/um in 0.1-decade steps the V_GS is interpolated linearly in log I_D.
#           A density outside I_D(-vdd) .. I_D(vdd) is not reachable and is left out.
#   pass 2  at that V_GS: an op (I_D, gm, gds, vth, vdsat, caps), an ac at 1 MHz with the gate
#           driven (cgg from imag(i(Vg))), the same ac with the drain driven (cgd from the gate's
#           current), and a noise run (Hout out 0 Vd 1 makes v(out) = i_d x 1 Ohm, so
#           onoise_spectrum^2 is S_id). id_a_per_um is the op's drain current, not the target.
#
# The instance is `X1 d g s b sky130_fd_pr__<device> w=10 l=<L> nf=2` (W total, um). Source and body
# sit at 0 (nfet) or at the corner's vdd (pfet). Every figure is in the device's own sense: V_GS of an
# nfet, V_SG of a pfet, magnitudes of currents; the op's vth and vdsat come in that sense already.
# vgs_v is the applied terminal voltage. A native device is on at V_GS = 0, so its low densities sit
# at a negative V_GS: vgs_v keeps that sign.
#
# Capacitances. The op's cgg, cgd, cgs (ngspice-45, BSIM4) are the intrinsic charge-model ones and
# exclude the overlap capacitances, which it reports apart as cgso, cgdo, cgbo (checked: the ac cgg
# equals cgg + cgso + cgdo + cgbo within 1.7 % over all runs; the op's cgg alone falls short by the
# overlaps, 5.2 fF of 19.8 fF for nfet_01v8_lvt_l0p35 at tt and V_GS = 0.5 V). So
#   cgg_f_per_um     = -imag(i(Vg)) / (2 pi 1 MHz) / W, drain, source and body AC-grounded
#   cgg_op_f_per_um  = (cgg + cgso + cgdo + cgbo) / W
#   cgd_f_per_um     = (|cgd| + cgdo) / W                      (the op's, overlap added)
#   cgd_ac_f_per_um  = imag(i(Vg)) / (2 pi 1 MHz) / W with the drain driven (a second path)
#   cdb_f_per_um     = capbd / W, the drain junction. The instance gives no ad, as, pd, ps, so the
#                      kit's model counts only the junction's gate-edge sidewall.
#
# Noise. S_id_white = S_id(f_white_hz = 1 GHz). It must lie within FLAT_TOL of the least S_id at
# 1e8, 10^8.5, 1e9, 10^9.5 and 1e10 Hz: above 1 GHz S_id rises at low densities (the body and
# drain resistances through the junction capacitances), below it the 1/f part rises at high ones.
# The long devices (the pfets at L 4 and 8 um, the nfet at L 16 um, WHITE_BAND) read f_white_hz =
# 10 MHz, against 1e6 to 1e8 Hz.
# gamma = S_id_white / (4 k T gm), T the corner's temperature. The input-referred 1/f part
# S_vg_1f(f) = (S_id(f) - S_id_white) / gm^2 is fitted as kf_v2_um2 / (W_um L_um f^af) from 1 kHz and
# 10 kHz (f_flicker_hz); a part not positive at either is an error. The fit is checked at 100 kHz
# where the 1/f part is still above the white part, and printed per run.
def deck(entry, key):
    """The ngspice deck of one (corner, device): both passes, figures printed as p<k>_<name> = number."""
    device, l_um = DEVICES[key]
    p = device.startswith("p")
    vdd = entry["vdd"]
    rail = vdd if p else 0.0
    sign = -1 if p else 1
    vds = VDS[device]
    inst = f"@m.x1.msky130_fd_pr__{device}"
    g0, g1 = rail - sign * vdd, rail + sign * vdd
    op = [f"print p{{$kk}}_{name}" for name in
          ("id", "vgs", "vds", "vth", "vdsat", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "capbd")]
    lets = [f"let p{{$kk}}_id = abs(i(vd))"] + \
           [f"let p{{$kk}}_{name} = {inst}[{name}]" for name in
            ("vgs", "vds", "vth", "vdsat", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo", "capbd")]
    noise = []
    for i in NOISE_AT:
        noise += [f"let p{{$kk}}_f{i} = frequency[{i}]", f"print p{{$kk}}_f{i}",
                  f"let p{{$kk}}_s{i} = onoise_spectrum[{i}]^2", f"print p{{$kk}}_s{i}"]
    body = "\n".join([
        f"devices: {key} at corner {entry['name']}",
        kit.header(entry).rstrip(),
        f"* {'pfet: source and body at the rail, V_SG' if p else 'nfet: source and body at 0, V_GS'}"
        f" and |V_DS| = {vds:g} V",
        f"Vd d 0 dc {rail + sign * vds:g} ac 0",
        f"Vs s 0 dc {rail:g}",
        f"Vb b 0 dc {rail:g}",
        f"Vg g 0 dc {rail:g} ac 1",
        "Hout out 0 Vd 1",
        f"X1 d g s b sky130_fd_pr__{device} w={W_UM:g} l={l_um:g} nf={NF}",
        ".control",
        "* pass 1: I_D over V_GS from -vdd to vdd (the device's sense)",
        f"dc vg {g0:g} {g1:g} {sign * VGS_STEP:g}",
        "set sweep = $curplot",
        f"let vgs = {sign}*(v(g) - {rail:g})",
        f"let lid = log10(abs(i(vd))/{W_UM:g})",
        "let n = length(lid)",
        "let j = 1",
        "let k = 0",
        f"while k < {GRID}",
        "  let t = -8 + 0.1*k",
        "  while j < n",
        "    if lid[j] >= t",
        "      break",
        "    end",
        "    let j = j + 1",
        "  end",
        "  if j >= n",
        "    break",
        "  end",
        "  if lid[j-1] < t",
        "    * pass 2 at the V_GS of density 10^t A/um, linear in log I_D",
        "    let vx = vgs[j-1] + (t - lid[j-1])*(vgs[j] - vgs[j-1])/(lid[j] - lid[j-1])",
        f"    let vgate = {rail:g} + {sign}*vx",
        "    set kk = $&k",
        "    let p{$kk}_vx = vx",
        "    print p{$kk}_vx",
        "    alter vg dc = vgate",
        "    op",
        *["    " + line for line in lets + op],
        f"    ac lin 1 {F_AC:g} {F_AC:g}",
        "    let p{$kk}_igac = -imag(i(vg))",
        "    print p{$kk}_igac",
        "    * the same ac with the drain driven instead: the gate current gives cgd",
        "    alter vg acmag = 0",
        "    alter vd acmag = 1",
        f"    ac lin 1 {F_AC:g} {F_AC:g}",
        "    let p{$kk}_igdac = imag(i(vg))",
        "    print p{$kk}_igdac",
        "    alter vd acmag = 0",
        "    alter vg acmag = 1",
        f"    noise v(out) vg dec 2 {F_NOISE[0]:g} {F_NOISE[-1]:g}",
        "    setplot previous",
        *["    " + line for line in noise],
        "    setplot $sweep",
        "  end",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ])
    return body + "\n"


def points(figures, key):
    """The measured grid points of one run, as raw figures per point, in ascending k."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(r"p(\d+)_(\w+)", name)
        if match:
            found.setdefault(int(match[1]), {})[match[2]] = value
    need = {"vx", "id", "vgs", "vds", "vth", "vdsat", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo",
            "capbd", "igac", "igdac", *(f"s{i}" for i in NOISE_AT), *(f"f{i}" for i in NOISE_AT)}
    for k, raw in found.items():
        if not 0 <= k < GRID or need - set(raw):
            raise DevicesError(f"{key}: point {k} lacks {sorted(need - set(raw))} in the run's output")
    ks = sorted(found)
    if len(ks) < 2 or ks != list(range(ks[0], ks[-1] + 1)):
        raise DevicesError(f"{key}: the reachable grid points {ks} are not one run of at least 2")
    return [found[k] for k in ks]


def spectrum_at(raw, freq):
    return raw[f"s{noise_index(freq)}"]


def flicker_fit(raw, l_um, white):
    """S_vg_1f at F_FLICKER, and (kf, af) of S_vg_1f = kf / (W L f^af)."""
    parts = [(spectrum_at(raw, f) - white) / raw["gm"] ** 2 for f in F_FLICKER]
    if min(parts) <= 0:
        return parts, None, None
    af = math.log(parts[0] / parts[1]) / math.log(F_FLICKER[1] / F_FLICKER[0])
    return parts, parts[0] * W_UM * l_um * F_FLICKER[0] ** af, af


def figures_of(entry, key, raw_points):
    """The devices.json entry of one (corner, device) from the raw figures of its run, and notes
    for the report: per point (id, white excess, rise at 10 GHz, 1/f part at F_CHECK over white,
    measured / fitted 1/f part at F_CHECK)."""
    device, l_um = DEVICES[key]
    f_white, f_flat = white_band(key)
    temp_k = entry["temp"] + KELVIN
    arrays = {name: [] for name in ARRAYS}
    notes = []
    where = f"corner {entry['name']}, {key}"
    for raw in raw_points:
        at_id = f"{where}, id {raw['id'] / W_UM:.3g} A/um"
        for i in NOISE_AT:
            if abs(raw[f"f{i}"] / F_NOISE[i] - 1) > 1e-6:
                raise DevicesError(f"{at_id}: noise frequency {raw[f'f{i}']:g} Hz, expected {F_NOISE[i]:g} Hz")
        # the inner device's vds and vgs, behind its own series resistance: a check of sense and sign
        if abs(raw["vds"] - VDS[device]) > 0.1 * VDS[device]:
            raise DevicesError(f"{at_id}: the device's vds {raw['vds']:g} V, not {VDS[device]:g} V")
        if abs(raw["vgs"] - raw["vx"]) > 0.02:
            raise DevicesError(f"{at_id}: the device's vgs {raw['vgs']:g} V, applied {raw['vx']:g} V")
        for name in ("gm", "igac", "igdac"):
            if not raw[name] > 0:
                raise DevicesError(f"{at_id}: {name} {raw[name]:g} is not positive")
        white = spectrum_at(raw, f_white)
        least = min(spectrum_at(raw, f) for f in f_flat)
        if white / least - 1 > FLAT_TOL:
            raise DevicesError(f"{at_id}: S_id at {f_white:g} Hz is {100 * (white / least - 1):.2f} % above "
                               f"the least S_id from {f_flat[0]:g} to {f_flat[-1]:g} Hz: not white")
        parts, kf, af = flicker_fit(raw, l_um, white)
        if kf is None:
            raise DevicesError(f"{at_id}: the 1/f part S_id(f) - S_id({f_white:g} Hz) at {F_FLICKER} Hz "
                               f"is not positive: {parts} V^2/Hz")
        check = (spectrum_at(raw, F_CHECK) - white) / raw["gm"] ** 2
        fitted = kf / (W_UM * l_um * F_CHECK ** af)
        notes.append((raw["id"] / W_UM, white / least - 1, spectrum_at(raw, F_NOISE[-1]) / white,
                      check * raw["gm"] ** 2 / white, check / fitted))
        arrays["id_a_per_um"].append(raw["id"] / W_UM)
        arrays["vgs_v"].append(raw["vx"])
        arrays["vth_v"].append(raw["vth"])
        arrays["vdsat_v"].append(raw["vdsat"])
        arrays["gm_id_per_v"].append(raw["gm"] / raw["id"])
        arrays["gds_s_per_um"].append(raw["gds"] / W_UM)
        arrays["cgg_f_per_um"].append(raw["igac"] / (2 * math.pi * F_AC) / W_UM)
        arrays["cgg_op_f_per_um"].append((raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"]) / W_UM)
        arrays["cgd_f_per_um"].append((abs(raw["cgd"]) + raw["cgdo"]) / W_UM)
        arrays["cgd_ac_f_per_um"].append(raw["igdac"] / (2 * math.pi * F_AC) / W_UM)
        arrays["cdb_f_per_um"].append(raw["capbd"] / W_UM)
        arrays["gamma"].append(white / (4 * BOLTZMANN * temp_k * raw["gm"]))
        arrays["kf_v2_um2"].append(kf)
        arrays["af"].append(af)
    out = {"device": device, "polarity": device[0], "l_um": l_um, "w_um": W_UM, "nf": NF,
           "vds_v": VDS[device], "f_white_hz": f_white, "f_flicker_hz": list(F_FLICKER)}
    out.update({name: [_round(x) for x in values] for name, values in arrays.items()})
    return out, notes


def _round(x):
    return float(f"{x:.6g}")


def measure(entry, key, work=WORK):
    """One ngspice run of one (corner, device) in its own folder. Returns (entry, notes)."""
    folder = Path(work) / f"{entry['name']}_{key}"
    out = kit.run(deck(entry, key), folder)
    return figures_of(entry, key, points(kit.figures(out), key))


def kit_name():
    info = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/.config/nodeinfo.json")
    try:
        pr = json.loads(info.read_text())["primitive"]["sky130_fd_pr"]
    except (OSError, ValueError, KeyError, TypeError):
        pr = "unknown"
    return f"sky130A, combined continuous models, sky130_fd_pr {pr}"


def generate(corner_names=None, keys=None, work=WORK, jobs=3):
    """All (corner, device) runs, at most `jobs` at once. Returns (data, notes by (corner, key))."""
    entries = [e for e in kit.corners() if corner_names is None or e["name"] in corner_names]
    for name in corner_names or []:
        if name not in [e["name"] for e in kit.corners()]:
            raise DevicesError(f"no corner {name} in the specification (corners: "
                               f"{', '.join(e['name'] for e in kit.corners())})")
    for key in keys or []:
        if key not in DEVICES:
            raise DevicesError(f"no device {key} (devices: {', '.join(DEVICES)})")
    chosen = [k for k in DEVICES if keys is None or k in keys]
    jobs_list = [(e, k) for e in entries for k in chosen]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: measure(job[0], job[1], work), jobs_list))
    data = {"generated_by": GENERATED_BY, "kit": kit_name(), "corners": {}}
    report = {}
    for (e, k), (fig, notes) in zip(jobs_list, results):
        corner = data["corners"].setdefault(e["name"], {
            "process": e["process"], "vdd": e["vdd"], "temp": e["temp"], "res": e["res"], "cap": e["cap"],
            "devices": {}})
        corner["devices"][k] = fig
        report[(e["name"], k)] = notes
    return data, report


def dumps(data):
    """JSON with one array a line, numbers as written (6 significant digits), stable bytes."""
    def value(v, indent):
        pad = " " * indent
        if isinstance(v, dict):
            items = [f'{pad}  {json.dumps(k)}: {value(x, indent + 2)}' for k, x in v.items()]
            return "{\n" + ",\n".join(items) + "\n" + pad + "}"
        if isinstance(v, list):
            return "[" + ", ".join(value(x, indent) for x in v) + "]"
        if isinstance(v, float):
            return repr(_round(v))
        return json.dumps(v)
    return value(data, 0) + "\n"


def summary(corner, key, notes):
    """One line of the noise checks of a run, for the log and the report."""
    ids = [n[0] for n in notes]
    excess = max(notes, key=lambda n: n[1])
    rise = max(notes, key=lambda n: n[2])
    above = [n[4] for n in notes if n[3] > 1]
    negative = [n[0] for n in notes if n[3] <= 0]
    fit = f"{min(above):.4f} .. {max(above):.4f} at {len(above)} points" if above else "no point"
    f_white, f_flat = white_band(key)
    return (f"{corner} {key}: {len(notes)} points, {ids[0]:.3g} .. {ids[-1]:.3g} A/um; S_id({f_white:g} Hz) "
            f"over the least of {f_flat[0]:g} .. {f_flat[-1]:g} Hz at most +{100 * excess[1]:.2f} % (at {excess[0]:.3g} A/um); "
            f"S_id(1e10)/S_id({f_white:g}) up to {rise[2]:.3f} (at {rise[0]:.3g} A/um); 1/f part at {F_CHECK:g} Hz "
            f"measured / fit {fit} where above white; not positive at {len(negative)} points"
            + (f" ({negative[0]:.3g} .. {negative[-1]:.3g} A/um)" if negative else ""))


def _where_in_text(text, pos):
    """Corner, device and field named last before position pos of a devices file's text."""
    before = text[:pos]
    names = {"corner": [e["name"] for e in kit.corners()], "device": list(DEVICES),
             "field": ARRAYS + SCALARS + CORNER_FIELDS + ["f_flicker_hz", "device", "polarity"]}
    found = []
    for what, choices in names.items():
        last = max(((before.rfind(f'"{c}"'), c) for c in choices), default=(-1, None))
        if last[0] >= 0:
            found.append(f"{what} {last[1]}")
    return ", ".join(found)


def _number(x, where):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise DevicesError(f"{where}: not a finite number: {x!r}")
    return float(x)


def load(path):
    """Reads and validates a devices file. Any fault is a DevicesError naming corner, device and field."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise DevicesError(f"{path}: can't read: {err.strerror or err}") from err
    try:
        data = json.loads(text)  # NaN and Infinity load as floats; _number refuses them by place
    except json.JSONDecodeError as err:
        raise DevicesError(f"{path}: line {err.lineno} column {err.colno}: not JSON ({err.msg}), "
                           f"in {_where_in_text(text, err.pos) or 'the head'}") from err
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict):
        raise DevicesError(f"{path}: no corners table")
    for entry in kit.corners():
        name = entry["name"]
        corner = data["corners"].get(name)
        if not isinstance(corner, dict):
            raise DevicesError(f"{path}: corner {name} missing")
        for field in CORNER_FIELDS:
            if field not in corner:
                raise DevicesError(f"{path}: corner {name}: field {field} missing")
            value = corner[field] if field == "process" else _number(corner[field], f"{path}: corner {name}, field {field}")
            if value != entry[field]:
                raise DevicesError(f"{path}: corner {name}, field {field}: {value!r}, the specification says "
                                   f"{entry[field]!r}")
        devices = corner.get("devices")
        if not isinstance(devices, dict):
            raise DevicesError(f"{path}: corner {name}: no devices table")
        for key, (device, l_um) in DEVICES.items():
            _check_device(devices.get(key), f"{path}: corner {name}, device {key}", device, l_um)
    return data


def _check_device(entry, where, device, l_um):
    if not isinstance(entry, dict):
        raise DevicesError(f"{where}: missing")
    for field in ["device", "polarity", "f_flicker_hz"] + SCALARS + ARRAYS:
        if field not in entry:
            raise DevicesError(f"{where}: field {field} missing")
    if entry["device"] != device or entry["polarity"] != device[0]:
        raise DevicesError(f"{where}: field device/polarity: {entry['device']!r}/{entry['polarity']!r}, "
                           f"expected {device!r}/{device[0]!r}")
    for field in SCALARS:
        value = _number(entry[field], f"{where}, field {field}")
        if value <= 0:
            raise DevicesError(f"{where}, field {field}: not positive: {value!r}")
    if _number(entry["l_um"], f"{where}, field l_um") != l_um:
        raise DevicesError(f"{where}, field l_um: {entry['l_um']!r}, the key says {l_um!r}")
    length = None
    for field in ARRAYS:
        values = entry[field]
        if not isinstance(values, list):
            raise DevicesError(f"{where}, field {field}: not an array")
        if length is None:
            length = len(values)
        if len(values) != length:
            raise DevicesError(f"{where}, field {field}: {len(values)} values, id_a_per_um has {length}")
        if len(values) < 2:
            raise DevicesError(f"{where}, field {field}: {len(values)} values, at least 2 needed")
        for i, x in enumerate(values):
            x = _number(x, f"{where}, field {field}[{i}]")
            if field in POSITIVE and x <= 0:
                raise DevicesError(f"{where}, field {field}[{i}]: not positive: {x!r}")
    ids = entry["id_a_per_um"]
    for i in range(1, len(ids)):
        if not ids[i] > ids[i - 1]:
            raise DevicesError(f"{where}, field id_a_per_um[{i}]: {ids[i]!r} does not rise above {ids[i - 1]!r}")


def at(data, corner, key, id_per_um):
    """Figures at a current density (A/um), linear in log(id) between grid points; never extrapolated."""
    try:
        block = data["corners"][corner]
        entry = block["devices"][key]
    except (KeyError, TypeError) as err:
        raise DevicesError(f"no corner {corner} with device {key} in the devices data") from err
    ids = entry["id_a_per_um"]
    x = _number(id_per_um, f"corner {corner}, device {key}: id_per_um")
    if not ids[0] <= x <= ids[-1]:
        raise DevicesError(f"corner {corner}, device {key}: id {x:g} A/um outside the measured "
                           f"{ids[0]:g} .. {ids[-1]:g} A/um")
    i = next(i for i in range(1, len(ids)) if x <= ids[i])
    u = math.log(x / ids[i - 1]) / math.log(ids[i] / ids[i - 1])
    out = {name: entry[name][i - 1] + u * (entry[name][i] - entry[name][i - 1]) for name in ARRAYS}
    out["id_a_per_um"] = x
    out["gm_s_per_um"] = out["gm_id_per_v"] * x
    out.update(l_um=entry["l_um"], w_um=entry["w_um"], vds_v=entry["vds_v"], temp=block["temp"])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", help="the file to write (default design/model/devices.json)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--device", action="append", help="only this device key (repeatable)")
    parser.add_argument("--check", metavar="FILE", help="validate FILE and exit")
    parser.add_argument("--work", default=str(WORK), help="the folder of the runs' folders")
    args = parser.parse_args(argv)
    try:
        if args.check:
            data = load(args.check)
            print(f"devices: {args.check}: valid, {len(data['corners'])} corners, {len(DEVICES)} devices")
            return 0
        if (args.corner or args.device) and not args.out:
            raise DevicesError("a run restricted by --corner or --device needs --out")
        data, report = generate(args.corner, args.device, args.work)
        out = Path(args.out) if args.out else OUT
        out.write_text(dumps(data))
        for (corner, key), notes in report.items():
            print(summary(corner, key, notes))
        print(f"devices: wrote {out}")
        return 0
    except (DevicesError, kit.KitError) as err:
        print(f"devices: {err}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
