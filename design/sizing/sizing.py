"""Step 2: the sizes of fuku_channel, and what they predict at tt, ss and ff."""
import json
import math
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODEL = HERE.parent / "model"
for p in (str(MODEL), str(HERE)):
    if p not in sys.path:
        sys.path.insert(0, p)

import channel  # noqa: E402
import devices  # noqa: E402
import kit  # noqa: E402
import kitfig  # noqa: E402
import model  # noqa: E402
import predict  # noqa: E402
from enc import E, K, Q, kelvin  # noqa: E402

ROOT = kit.ROOT
SIZES = ROOT / "design" / "sizes.json"
REPORT = ROOT / "doc" / "sizing.md"
WORK = ROOT / "build" / "sizing"
DEVICES = MODEL / "devices.json"
GENERATED_BY = "make sizes (python3 design/sizing/sizing.py); a generated file, do not edit"
CORNERS = ("tt", "ss", "ff")
COMMIT_PATHS = ("design/sizing", "design/model", "signoff", "fuku")

# --- the design's choices (tt values; every other figure follows from these and the kit) -------

I_P = 10e-6             # A, the bias reference at tt, set by the external R_P
N_LOAD = 24             # CSA load mirror ratio: the input branch is N_LOAD x I_P
LOAD_W, LOAD_L, LOAD_KEY = 10, 4, "pfet_01v8_lvt_l4"   # CSA load fingers: 0.5 uA/um. L 4 um: its g_m/I_D is
                        # 6.6 /V at tt against 8.6 /V at L 2 um, and its channel noise falls with it (the
                        # noise bench, ss: the load 543 e at L 2 um, 432 e at L 4 um; scratch runs; issue:
                        # step 4, noise and supply). L 8 um gave 363 e, but its V_DSsat is 0.37 V at ss,
                        # where the load has about 0.40 V; at L 4 um it is 0.28 V
LOAD_MULT = 2           # fingers a ratio unit in the load's centroid mirror, as fuku::mirror draws 1:24;
                        # 10 um fingers, since a 20 um one reaches past latch-up's 15 um from its tap
K_CSA_FOL = 5           # the CSA follower's sink, in I_P: it carries the band-pass's input current
CSA_FOL_NF = 8          # the CSA follower's fingers: at 1.25 uA/um its V_GS is -0.07 V at tt, so the
                        # cascode's drain sits that far under the CSA output and the load keeps
                        # V_SD; with 4 fingers the CSA's open-loop gain fell to about 60 at ss and
                        # grew as the output fell (the linearity bench; issue: the netlist of
                        # step 3, its pulse and linearity)
K_AMP = 8               # the shaper amplifier's load, in I_P. Its slew rate is K_AMP I_P / C_cc: the output
                        # must rise at C1/C2 x the CSA step / tau1, about 34 V/us at 300 fC. With 6 I_P and
                        # the C_cc that C_out asks for, INL was 1.63 % at ss (the linearity bench, scratch;
                        # issue: step 4, noise and supply)
K_OUT_FOL = 3           # the output follower's sink, in I_P
N3_DIODE = 24           # bias n3's diode over each tail. 25:1:1 draws four fingers a unit in
                        # fuku::mirror (odd counts), a 240 um row; 24:1:1 takes one finger a unit
C1_UNITS, C2_UNITS = 16, 4  # the band-pass's gain C1/C2 in 12 um units. 15 units draw one row
                        # of 218 um: fuku::mimarray folds only an even count into two rows
C_DET, C_PAR, C_LOAD = 10e-12, 0.3e-12, 1e-12   # F: detector and output load (specification); input wiring (assumed)
I_LEAK = 50e-9          # A, detector leakage (specification, row baseline)
Q_RISE, Q_MAX = 100e-15, 300e-15   # C: the rise row's charge, the top of the INL range
TAU_TARGET = 50e-9      # s, the peaking time (specification)
T_HOLD = 40e-3          # s, the real rebalance period (Britton et al., section III)
PEAK_AGREE_PCT = 2.0    # the hand peak against scipy.signal's, at each corner's code (issue: within 2 %)
ROUTING = 0.40          # routing allowance over the sum of the primitives' areas
ZETA = 0.707            # damping chosen for the CSA's loop at tt
ZETA_AMP = 0.29         # and for the shaper amplifier's, by the hand model. Its compensation sets the
                        # slew rate (K_AMP) and its band, the last pole of the shaper, which the output's
                        # noise passes: at ss, with C_out, 2.2 / 2.6 / 3.3 pF of C_cc gave ENC 1202 / 1182
                        # / 1174 e and INL 0.84 / 1.10 / 1.63 % at 6 I_P; 0.54 / 0.72 % at 2.2 / 2.6 pF and
                        # 8 I_P (scratch runs; issue: step 4, noise and supply). Before C_out: 0.38, and
                        # 0.55 slewed (issue: the netlist of step 3, its pulse and linearity)
CSA_RISE_AIM = 8e-9     # s, the CSA's closed-loop 10-90 % rise, bandwidth only, at tt: the compensation at
                        # csa_hi is sized for it, not for the fastest loop (ZETA). The CSA's band is the
                        # shaper's other pole above the CR-RC's, and takes out the input device's noise
                        # above it: at ss, 0.8 / 1.2 pF more at csa_hi gave ENC 1171 / 1148 e against
                        # 1184 e, rise 8.4 / 12.0 ns (scratch runs; issue: step 4, noise and supply).
                        # The project's own aim for the rise row is 8 ns
LOOP_TARGET = 0.3       # crossover x r_t Cf of the rebalance loop at tt (DR-18: at most 0.5)
MARGIN_V = 0.05         # V kept above the cascode's and the load's saturation in headroom checks

# ratios of the T-network (r_a : r_c) and of the V_bl multiplier (r_top : r_bot)
T_RA, T_RC, T_RB = 7, 10, 14          # units of 20 squares of res_xhigh_po 0.35 um
BL_TOP, BL_BOT = 17, 20               # units of 20 squares; BL_TOP from the scratch ops of the loop
                        # (at 15 : 20, V_bl sat 8 to 10 mV under the CSA's baseline, and with no leakage
                        # the loop ran into its floor)
REPLICA_DIBL = {"tt": 0.0193, "ss": 0.0193, "ff": 0.0207}   # V: the V_bl replica's V_GS under the input
                        # device's in the scratch ops (V_DS 0.85 V against 0.2 V), which devices.json,
                        # at V_DS 0.4 V, cannot show. A measured figure, not a fit
CORR_KEY = "nfet_01v8_lvt_l16"        # the correction source's devices key; its part must have this L
HOLD_RANGE = (0.6, 0.9)               # V, where the error amplifier's output and the hold buffer's input work
SHEET_EST = 2.58e3                    # Ohm a square of res_xhigh_po 0.35 um at tt, before kitfig has run

LIMITS_FILE = ROOT / "signoff" / "channel.limits.toml"
ROWS = ("enc", "idd", "area", "rise", "gain", "peaking")


class SizingError(Exception):
    pass


def limits(path=LIMITS_FILE):
    """{row: (min or None, max or None, unit)} of the rows sizing predicts, from the locked limits."""
    import tomllib
    table = tomllib.loads(Path(path).read_text())
    out = {}
    for spec in table.get("spec", []):
        if spec.get("name") in ROWS:
            lo, hi = spec.get("min"), spec.get("max")
            if lo is None and hi is None:
                raise SizingError(f"{path}: row {spec['name']} has no min or max")
            out[spec["name"]] = (lo, hi, spec.get("unit", ""))
    missing = [r for r in ROWS if r not in out]
    if missing:
        raise SizingError(f"{path}: no row {', '.join(missing)}")
    return out


# --- the parts ---------------------------------------------------------------------------------

def mos(dev, w, l, nf, role, strap=False, **extra):
    opts = {"-dev": dev, "-w": w, "-l": l, "-nf": nf}
    if strap:
        opts["-strap"] = True
    return dict({"call": "mos", "opts": opts, "role": role}, **extra)


def mirror(dev, w, l, ratio, role, gate="common", centroid=False, **extra):
    opts = {"-dev": dev, "-w": w, "-l": l, "-ratio": ratio, "-gate": gate}
    if centroid:
        opts["-centroid"] = True
    return dict({"call": "mirror", "opts": opts, "role": role}, **extra)


def res(w, units, ratio, role, taps=0, dummies=1, **extra):
    return dict({"call": "resarray", "opts": {"-dev": "res_xhigh_po", "-w": w, "-units": units, "-ratio": ratio,
                                              "-dummies": dummies, "-taps": taps}, "role": role}, **extra)


def mim(unit_um, count, role, ratio=None, centroid=False, **extra):
    opts = {"-unit_um": unit_um, "-count": count}
    if ratio:
        opts["-ratio"] = ratio
    if centroid:
        opts["-centroid"] = True
    return dict({"call": "mimarray", "opts": opts, "role": role}, **extra)


def pair(dev, w, l, nf, role, pattern="ABBA", dummies=1, **extra):
    return dict({"call": "pair", "opts": {"-dev": dev, "-w": w, "-l": l, "-nf": nf, "-pattern": pattern,
                                          "-dummies": dummies}, "role": role}, **extra)


def parts(cc_csa, cc_amp, rpz_units, hold, r1=(1.41, 2, 2, 6, 3), r2=(1.41, 8, 2, 6, 3)):
    """Every part of fuku_channel with its fuku:: call. The compensation capacitors (cc_csa,
    cc_amp: (unit_um, count)), the pole-zero resistor's units, the hold capacitor and the
    trimmed resistors (r1, r2: width, squares a unit, and the units of the fixed branch R0, of
    trim[0]'s branch and of trim[1]'s) come from the calculations
    in choose()."""
    n, p, nvt = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"
    blocks = {
        "csa": {"about": "charge-sensitive preamplifier: input device in its psub ring, cascode, pfet load mirror "
                         "with a filtered split gate, native follower inside the loop, Cf, T-network DC feedback",
                "parts": {
                    # its gate strapped on metal1: fed from one end through li, the extracted gate's
                    # kOhm took ENC from 1128 to 1862 e at ss
                    "in": mos(n, 5, 0.35, 112, "input device, gate on the input", strap=True, name="csa_in"),
                    "ring": {"call": "guardring", "opts": {"-around": "csa_in", "-kind": "psub"},
                             "role": "psub guard ring around the input device, on ground"},
                    "cas": mos(n, 4, 0.35, 12, "cascode, gate at V_cas"),
                    "load": mirror(p, LOAD_W, LOAD_L, f"1:{N_LOAD}", "load: d0 the reference diode (g0), d1 the "
                                   "CSA's load", gate="split", centroid=True),
                    "filt_r": res(0.35, 50, "20:20", "load gate filter resistor, A and B in series (DR-8)"),
                    "filt_c": mim(22, 4, "load gate filter capacitor (DR-8)"),
                    "cf": mim(10, 4, "feedback capacitor Cf"),
                    "rt": res(0.35, 20, f"{T_RA}:{T_RC}", "T-network: A = r_a (output to m), B = r_c (m to ground)"),
                    "rb": res(0.35, 20, f"{T_RB // 2}:{T_RB - T_RB // 2}", "T-network r_b (m to the input), A and B in series"),
                    "fol": mos(nvt, 5, 0.5, CSA_FOL_NF, "native follower inside the CSA loop; its source is the CSA output"),
                    "cc": mim(cc_csa[0], cc_csa[1], "compensation at the cascode's drain (the loop's dominant pole)"),
                }},
        "bias": {"about": "resistor-ratio bias of Gola et al., section 4: the external R_P sets I_P; "
                          "mirrors of equal fingers; V_cas and V_bl from replicas",
                 "parts": {
                     "n1": mirror(n, 2, 1, f"4:4:{4 * K_CSA_FOL}", "d0 the R_P diode (I_P, g0), d1 feeds p1's diode, "
                                                                     "d2 sinks the CSA follower; d1 and d2 on the "
                                                                     "filtered gate n1_g", gate="split"),
                     "n2": mirror(n, 2, 1, f"4:{4 * K_OUT_FOL}", "on n1's filtered gate: d0 the CSA load's reference, "
                                                     "d1 sinks the output follower"),
                     # the hold buffer's tail: from n2 at I_P/4 its device had only 5 to 60 mV of V_DS
                     "n3": mirror(n, 0.5, 4, f"{N3_DIODE}:1:1", "d0 a diode fed by p2.d1, d1 the error amplifier's tail, "
                                  "d2 the hold buffer's tail"),
                     "p1": mirror(p, 2, 1, f"4:{4 * K_AMP}:1", "d0 the pfet diode (g0), d1 the shaper amplifier's load, "
                                                      "d2 feeds V_cas", gate="split"),
                     "p2": mirror(p, 2, 1, "1:1", "on p1's filtered gate: d0 feeds V_bl, d1 feeds n3"),
                     "pf_r": res(0.35, 50, "10:10", "p1's gate filter resistor, A and B in series (DR-8)"),
                     "pf_c": mim(22, 2, "p1's gate filter capacitor (DR-8)"),
                     "nf_r": res(0.35, 50, "10:10", "n1's gate filter resistor, from the R_P diode to n1_g, A and B "
                                 "in series: the diode's and R_P's noise reach no mirror output"),
                     "nf_c": mim(22, 2, "n1's gate filter capacitor, n1_g to ground"),
                     "vcas": mos(n, 0.5, 0.35, 1, "V_cas: a cascode replica, diode, on vcas_r"),
                     "vcas_r": res(0.35, 10, "1:1", "V_cas: its source resistor, A and B in series"),
                     "vcas_c": mim(22, 2, "V_cas to ground: both cascode gates' noise, p1.d2's, the diode's and "
                                   "vcas_r's, filtered"),
                     "vbl": mos(n, 5, 0.35, 1, "V_bl: an input-device replica in a V_GS multiplier"),
                     "vbl_r": res(0.35, 20, f"{BL_TOP}:{BL_BOT}", "V_bl: A = r_top (drain to gate), B = r_bot (gate to ground)"),
                 }},
        "shaper": {"about": "inverting band-pass: C1 + R1 in, R2 || C2 back, R_pz across C1; 2-bit trim of R1 and R2; "
                            "amplifier of the CSA's form",
                   "parts": {
                       "c1": mim(12, C1_UNITS, "C1, the band-pass's input capacitor: from the CSA output (b) to R1's "
                                 f"far end (t); the gain C1/C2 = {C1_UNITS}/{C2_UNITS}"),
                       "c2": mim(12, C2_UNITS, "C2, across R2: from the output (b) to the amplifier's input (t)"),
                       "rpz": res(0.35, 20, f"{rpz_units[0]}:{rpz_units[1]}", "R_pz across C1, A and B in series"),
                       "r1": res(r1[0], r1[1], f"{r1[2]}:{r1[4]}", "R1: A the fixed branch R0, B trim[1]'s branch "
                                 "(its switch sw1b to the amplifier's input)"),
                       "r1x": res(r1[0], r1[1], f"{r1[3] // 2}:{r1[3] - r1[3] // 2}", "R1: trim[0]'s branch, A and B "
                                  "in series (its switch sw1a to the amplifier's input)"),
                       "r2": res(r2[0], r2[1], f"{r2[2]}:{r2[4]}", "R2: A the fixed branch R0, B trim[1]'s branch "
                                 "(its switch sw2b to the amplifier's input)"),
                       "r2x": res(r2[0], r2[1], f"{r2[3] // 2}:{r2[3] - r2[3] // 2}", "R2: trim[0]'s branch, A and B "
                                  "in series (its switch sw2a to the amplifier's input)"),
                       # the trim switches sit at the amplifier's input, where the signal does not swing
                       "sw1a": mos(n, 5, 0.35, 4, "trim[0]: R1's trim[0] branch to the amplifier's input"),
                       "sw1b": mos(n, 5, 0.35, 4, "trim[1]: R1's trim[1] branch to the amplifier's input"),
                       "sw2a": mos(n, 2, 0.35, 4, "trim[0]: R2's trim[0] branch to the amplifier's input"),
                       "sw2b": mos(n, 2, 0.35, 4, "trim[1]: R2's trim[1] branch to the amplifier's input"),
                       "amp_in": mos(n, 5, 0.35, 24, "amplifier input device, gate at the band-pass's input"),
                       "amp_cas": mos(n, 3, 0.35, 4, "amplifier cascode, gate at V_cas"),
                       "amp_cc": mim(cc_amp[0], cc_amp[1], "compensation at the amplifier cascode's drain"),
                   }},
        "follower": {"about": "the output follower: native, inside the shaper amplifier's loop, driving the output and "
                              "its 1 pF load; sunk by bias n2.d1",
                     "parts": {"fol": mos(nvt, 5, 0.5, 4, "output follower; its source is the output"),
                               "c_out": mim(22, 2, "the output to ground: the follower's and its sink's noise, "
                                            "which the shaper does not filter (DR-11)")}},
        "rebalance": {"about": "Britton et al., section III: gated transconductance error amplifier, a transmission "
                               "gate and a pfet switch with a buffered middle node, MIM hold, correction source at "
                               "L 16 um degenerated by res_xhigh_po",
                      "parts": {
                          "ea_pair": pair(n, 1, 1, 2, "error amplifier pair: CSA output against V_bl"),
                          "ea_load": mirror(p, 1, 2, "1:1", "error amplifier load"),
                          "ea_gate": mos(n, 1, 0.35, 1, "error amplifier tail switch, gate on sample"),
                          # At ss an nfet switch alone could not pass a hold level of 0.875 V with 1.14 V
                          # on its gate. sw_b's n-well on the middle node leaves the hold node one
                          # junction, with the buffer's few mV across it between windows.
                          "sw_a": mos(n, 0.42, 0.35, 1, "switch: error amplifier to the middle node, gate on sample"),
                          "sw_ap": mos(p, 0.42, 0.35, 1, "switch: with sw_a a transmission gate, gate on sample_b"),
                          # sw_b at L 2 um: at ff, 85 C and 1.14 V the buffer's 10.6 mV across a 0.35 um switch leaked
                          # 10.9 pA into the hold and the CSA moved 56 mV in 40 ms; at 2 um 37 fA (the crossings study)
                          "sw_b": mos(p, 0.42, 2, 1, "switch: middle node to the hold node, gate on sample_b, its "
                                      "own n-well on the middle node"),
                          "sw_c": mos(p, 0.42, 0.35, 1, "switch: buffer to the middle node while sample is low"),
                          "inv_n": mos(n, 0.42, 0.35, 1, "inverter from sample to sample_b, nfet"),
                          "inv_p": mos(p, 0.42, 0.35, 1, "inverter from sample to sample_b, pfet"),
                          "hold": mim(hold[0], hold[1], "hold capacitor"),
                          "buf_pair": pair(n, 1, 1, 2, "hold buffer pair, unity gain; its tail is bias n3.d2"),
                          "buf_load": mirror(p, 1, 1, "1:1", "hold buffer load"),
                          # L 16 um puts the hold level inside HOLD_RANGE, with and without 50 nA
                          "corr": mos(n, 0.42, 16, 1, "correction source: drain on the CSA input, gate on the hold "
                                      "node"),
                          "corr_rs": res(0.35, 50, "12:11", "correction source degeneration, A and B in series"),
                      }},
    }
    return blocks


def opt(blocks, block, part, name):
    return blocks[block]["parts"][part]["opts"][name]


def width(blocks, block, part):
    """Total gate width of a mos part, um."""
    o = blocks[block]["parts"][part]["opts"]
    return o["-w"] * o["-nf"]


# --- passives from the kit's figures -----------------------------------------------------------

def wtag(w):
    return f"{w:g}".replace(".", "p")


def res_value(fig, part, units_of=None):
    """Resistance of a resarray part's chains, Ohm: (A, B, one unit)."""
    o = part["opts"]
    unit = kitfig.res_unit(fig, wtag(o["-w"]), o["-units"])
    a, b = (int(x) for x in o["-ratio"].split(":"))
    return a * unit, b * unit, unit


def mim_value(fig, part):
    """Capacitance of a mimarray part, F: (first, second or None). The top-plate spines add a
    little (fuku/mimarray.tcl: 10.4 fF on four 10 um units); not counted here."""
    o = part["opts"]
    unit = kitfig.mim_unit(fig, o["-unit_um"])
    if "-ratio" in o:
        a, b = (int(x) for x in o["-ratio"].split(":"))
        per = o["-count"] // (a + b)
        return a * per * unit, b * per * unit
    return o["-count"] * unit, None


def shaper_caps(fig, blocks):
    """C1 and C2 of the band-pass, F: two arrays of the same unit, so that their ratio tracks. C1's
    ends are the CSA output and R1's far end, C2's the output and the amplifier's input: they
    share no node, so they are two calls, not one array with -ratio."""
    p = blocks["shaper"]["parts"]
    return mim_value(fig, p["c1"])[0], mim_value(fig, p["c2"])[0]


def dev(data, corner, key, density):
    return devices.at(data, corner, key, density)


# --- the bias: I_P at each corner from the external R_P ----------------------------------------

N1_D0_WIDTH = 4 * 2.0     # um: n1's d0, four fingers of 2 um


def solve_ip(data, corner, vdd, r_p):
    """I_P from R_P: (vdd - V_GS(I_P)) / R_P = I_P, V_GS of n1.d0 (nfet_01v8_lvt, L 1 um), by
    bisection on the kit's V_GS table."""
    lo, hi = 0.1e-6, 100e-6
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        vgs = dev(data, corner, "nfet_01v8_lvt_l1", mid / N1_D0_WIDTH)["vgs_v"]
        if (vdd - vgs) / r_p > mid:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def branches(ip, extra):
    """Every branch current drawn from vdd at one corner, A, in a fixed order. extra: the DC
    currents through the resistive paths (computed by the caller)."""
    b = [
        ("bias: R_P into n1.d0 (I_P)", ip),
        ("bias: p1.d0 diode, fed by n1.d1", ip),
        ("csa: load reference, p-mirror d0 into n2.d0", ip),
        (f"csa: input branch, load d1 = {N_LOAD} x I_P", N_LOAD * ip),
        (f"csa: follower, sunk by n1.d2 ({K_CSA_FOL} I_P)", K_CSA_FOL * ip),
        (f"shaper: amplifier, p1.d1 ({K_AMP} I_P)", K_AMP * ip),
        (f"follower: output follower, sunk by n2.d1 ({K_OUT_FOL} I_P)", K_OUT_FOL * ip),
        ("bias: V_cas, p1.d2 (I_P/4)", ip / 4),
        ("bias: V_bl, p2.d0 (I_P/4)", ip / 4),
        ("bias: n3's diode, p2.d1 (I_P/4)", ip / 4),
        (f"rebalance: hold buffer tail, n3.d2 (I_P/{4 * N3_DIODE})", ip / (4 * N3_DIODE)),
        (f"rebalance: error amplifier tail, n3.d1 (I_P/{4 * N3_DIODE})", ip / (4 * N3_DIODE)),
    ]
    return b + extra


# --- the loops ---------------------------------------------------------------------------------

def loop(gm, a_f, beta, c_hi, g_out, c_out):
    """(w_u, w_f): an integrator loop gm a_f beta / (s c_hi) and its follower's pole g_out/c_out."""
    return gm * a_f * beta / c_hi, g_out / c_out


def follower_gain(f, g_sink):
    """A native follower's gain from the kit's gm, gmbs and gds, and its sink's output conductance."""
    return f["gm"] / (f["gm"] + f["gmb"] + f["gds"] + g_sink)


def enbw(w_u, w_f):
    """Noise bandwidth (Hz) of 1 / (1 + s/w_u + s^2/(w_u w_f)): the integral of |H|^2 over f."""
    f = channel.FREQ
    s = 2j * math.pi * f
    h = 1.0 / (1.0 + s / w_u + s ** 2 / (w_u * w_f))
    return float(channel.np.trapezoid(abs(h) ** 2, f))


# --- the analysis at one corner ----------------------------------------------------------------

def levels(data, blocks, corner, ip):
    """DC levels that the kit figures depend on: (CSA baseline, virtual ground, input density)."""
    w_in = width(blocks, "csa", "in")
    d_in = N_LOAD * ip / w_in
    vgs_in = dev(data, corner, "nfet_01v8_lvt_l0p35", d_in)["vgs_v"]
    base = vgs_in * (1.0 + T_RA / T_RC)
    d_amp = K_AMP * ip / width(blocks, "shaper", "amp_in")
    vvg = dev(data, corner, "nfet_01v8_lvt_l0p35", d_amp)["vgs_v"]
    return base, vvg, d_in


def vbl_offset(vgs_in, corner, top=BL_TOP, bottom=BL_BOT):
    """V_bl over the CSA's own baseline, V: (1 + top/bottom) times the replica's V_GS, which sits
    REPLICA_DIBL under the input device's vgs_in, less (1 + r_a/r_c) vgs_in. The loop can only
    sink current from the input, so V_bl at or under the baseline is an error."""
    if corner not in REPLICA_DIBL:
        raise SizingError(f"no measured replica V_GS shift for corner {corner}")
    offset = (1.0 + top / bottom) * (vgs_in - REPLICA_DIBL[corner]) - (1.0 + T_RA / T_RC) * vgs_in
    if not offset > 0:
        raise SizingError(f"{corner}: V_bl sits {offset * 1e3:.1f} mV from the CSA's baseline with "
                          f"r_top : r_bot = {top}:{bottom}; with no leakage the loop runs into its floor")
    return offset


def hold_level(data, blocks, corner, i_c, r_s):
    """The hold node's level, V, with the correction source sinking i_c through r_s: its V_GS from
    the devices table (body at its source) and the drop on r_s."""
    o = blocks["rebalance"]["parts"]["corr"]["opts"]
    if (o["-dev"], o["-l"]) != devices.DEVICES.get(CORR_KEY):
        raise SizingError(f"rebalance.corr is {o['-dev']} at L {o['-l']} um; the predictions take {CORR_KEY}")
    return dev(data, corner, CORR_KEY, i_c / width(blocks, "rebalance", "corr"))["vgs_v"] + i_c * r_s


def estimate(part):
    """(A, B) of a resarray part at SHEET_EST, Ohm: for the levels that kitfig itself needs."""
    o = part["opts"]
    a, b = (int(x) for x in o["-ratio"].split(":"))
    return SHEET_EST * o["-units"] * a, SHEET_EST * o["-units"] * b


def kit_corner(data, blocks, corner, ip, work=None):
    """The kitfig run of a corner, with the followers at their currents and levels."""
    base, vvg, d_in = levels(data, blocks, corner, ip)
    # the hold level, for the leakage run only: 50 nA and the standing current (sizing's own V_bl
    # offset over r_t) on the degeneration, the resistors estimated at SHEET_EST
    p = blocks["csa"]["parts"]
    r_a, r_c = estimate(p["rt"])
    r_t = predict.t_network(r_a, sum(estimate(p["rb"])), r_c)[0]
    r_s = sum(estimate(blocks["rebalance"]["parts"]["corr_rs"]))
    vgs_in = dev(data, corner, "nfet_01v8_lvt_l0p35", d_in)["vgs_v"]
    i_c = I_LEAK + vbl_offset(vgs_in, corner) / r_t
    v_h = hold_level(data, blocks, corner, i_c, r_s)
    followers = {"csa": (width(blocks, "csa", "fol"), 0.5, opt(blocks, "csa", "fol", "-nf"), K_CSA_FOL * ip, base),
                 "out": (width(blocks, "follower", "fol"), 0.5, opt(blocks, "follower", "fol", "-nf"), K_OUT_FOL * ip,
                         vvg)}
    switches = {"hold": (opt(blocks, "rebalance", "sw_b", "-w"), opt(blocks, "rebalance", "sw_b", "-l"), v_h)}
    rons = {"trim": (1.0, 0.35, vvg)}
    return kitfig.corner_figures(corner, followers, switches, rons, work=work or kitfig.WORK)


def trimmed(fig, blocks, name, code, r_on):
    """A trimmed resistor (name r1 or r2) at a code: the fixed branch R0 (A of part `name`) in
    parallel with trim[0]'s branch (part `name`x) and trim[1]'s (B of `name`) where their bits
    are set, each through its switch's on-resistance (r_on: trim[0]'s, trim[1]'s). Every switch
    sits between its branch and the amplifier's input, so its ends stay at that quiet node."""
    p = blocks["shaper"]["parts"]
    r0, ry, _ = res_value(fig, p[name])
    xa, xb, _ = res_value(fig, p[name + "x"])
    return parallel(r0, xa + xb, ry, code, r_on)


def parallel(r0, rx, ry, code, r_on):
    g = 1.0 / r0
    if code & 1:
        g += 1.0 / (rx + r_on[0])
    if code >> 1:
        g += 1.0 / (ry + r_on[1])
    return 1.0 / g


def analyse(data, blocks, corner, fig, ip, choose_code=None, measured=None):
    """Every prediction at one corner. choose_code None: the code nearest 50 ns. measured: the input
    device's {"gm_in": S, "c_gate": F} from a simulation (enc_check), for the ENC terms only."""
    P = blocks
    kt = K * kelvin(fig["temp"])
    vdd = fig["vdd"]
    out = {"corner": corner, "i_p_ua": ip * 1e6}
    # passives at this corner
    c_f = mim_value(fig, P["csa"]["parts"]["cf"])[0]
    c1, c2 = shaper_caps(fig, P)
    g = c1 / c2
    r_a, r_c, _ = res_value(fig, P["csa"]["parts"]["rt"])
    rb_a, rb_b, _ = res_value(fig, P["csa"]["parts"]["rb"])
    r_t, r_n, _ = predict.t_network(r_a, rb_a + rb_b, r_c)
    rpz_a, rpz_b, _ = res_value(fig, P["shaper"]["parts"]["rpz"])
    r_pz = rpz_a + rpz_b
    rs_a, rs_b, _ = res_value(fig, P["rebalance"]["parts"]["corr_rs"])
    r_s = rs_a + rs_b
    fr_a, fr_b, _ = res_value(fig, P["csa"]["parts"]["filt_r"])
    c_filt = mim_value(fig, P["csa"]["parts"]["filt_c"])[0]
    c_hold = mim_value(fig, P["rebalance"]["parts"]["hold"])[0]
    c_cc = mim_value(fig, P["csa"]["parts"]["cc"])[0]
    c_acc = mim_value(fig, P["shaper"]["parts"]["amp_cc"])[0]
    vx_a, vx_b, _ = res_value(fig, P["bias"]["parts"]["vcas_r"])
    out.update(c_f_pf=c_f * 1e12, c1_pf=c1 * 1e12, c2_pf=c2 * 1e12, gain_c1_c2=g, r_t_mohm=r_t / 1e6,
               r_n_mohm=r_n / 1e6, r_pz_kohm=r_pz / 1e3, r_s_mohm=r_s / 1e6, c_hold_pf=c_hold * 1e12)

    # the CSA
    base, vvg, d_in = levels(data, P, corner, ip)
    w_in = width(P, "csa", "in")
    i_in = N_LOAD * ip
    inp = dev(data, corner, "nfet_01v8_lvt_l0p35", d_in)
    gm_in = inp["gm_s_per_um"] * w_in
    c_in = C_DET + c_f + C_PAR + inp["cgg_f_per_um"] * w_in
    w_cas = width(P, "csa", "cas")
    cas = dev(data, corner, "nfet_01v8_lvt_l0p35", i_in / w_cas)
    w_load = LOAD_MULT * N_LOAD * opt(P, "csa", "load", "-w")
    load = dev(data, corner, LOAD_KEY, i_in / w_load)
    w_fol = width(P, "csa", "fol")
    fol = fig["followers"]["csa"]
    sink_w = 4 * K_CSA_FOL * 2.0          # n1.d2: 4 K fingers of 2 um
    sink = dev(data, corner, "nfet_01v8_lvt_l1", K_CSA_FOL * ip / sink_w)
    a_f = follower_gain(fol, sink["gds_s_per_um"] * sink_w)
    nvt = dev(data, corner, "nfet_03v3_nvt_l0p5", K_CSA_FOL * ip / w_fol)
    c_hi = c_cc + cas["cdb_f_per_um"] * w_cas + load["cdb_f_per_um"] * w_load + nvt["cgd_f_per_um"] * w_fol + 0.05e-12
    r1_nom = trimmed(fig, P, "r1", 2, (1e-3, 1e-3))
    g_out = fol["gm"] + fol["gmb"] + fol["gds"] + 1.0 / r1_nom
    c_o = c_f * (c_in - c_f) / c_in + 0.15e-12
    w_u, w_f = loop(gm_in, a_f, c_f / c_in, c_hi, g_out, c_o)
    # the CSA's open-loop gain: the input device's g_m through the follower, over the load's
    # output conductance at the cascode's drain (the cascode makes the input side's negligible).
    # The charge left on the input capacitance: the step is Q / (Cf (1 + C_in / (A0 Cf))).
    a0 = gm_in * a_f / (load["gds_s_per_um"] * w_load)
    deficit = predict.charge_kept(c_in, c_f, a0)
    out.update(csa_a0=a0, csa_deficit=deficit)
    out["csa_c_hi_need_pf"] = gm_in * a_f * (c_f / c_in) * 4 * ZETA ** 2 / w_f * 1e12
    out["csa_c_hi_par_pf"] = (c_hi - c_cc) * 1e12
    out.update(gm_in_ms=gm_in * 1e3, c_in_pf=c_in * 1e12, csa_follower_gain=a_f,
               csa_wu_ns=1e9 / w_u, csa_wf_ns=1e9 / w_f, csa_zeta=predict.damping(w_u, w_f))

    # the shaper amplifier and the output follower
    w_amp = width(P, "shaper", "amp_in")
    i_amp = K_AMP * ip
    amp = dev(data, corner, "nfet_01v8_lvt_l0p35", i_amp / w_amp)
    gm_s = amp["gm_s_per_um"] * w_amp
    w_acas = width(P, "shaper", "amp_cas")
    acas = dev(data, corner, "nfet_01v8_lvt_l0p35", i_amp / w_acas)
    w_pl = 4 * K_AMP * opt(P, "bias", "p1", "-w")
    pl = dev(data, corner, "pfet_01v8_lvt_l1", i_amp / w_pl)
    fo = fig["followers"]["out"]
    w_fo = width(P, "follower", "fol")
    sink_wo = 4 * K_OUT_FOL * 2.0         # n2.d1
    sink_o = dev(data, corner, "nfet_01v8_lvt_l1", K_OUT_FOL * ip / sink_wo)
    nvt_o = dev(data, corner, "nfet_03v3_nvt_l0p5", K_OUT_FOL * ip / w_fo)
    a_fs = follower_gain(fo, sink_o["gds_s_per_um"] * sink_wo)
    c_shi = c_acc + acas["cdb_f_per_um"] * w_acas + pl["cdb_f_per_um"] * w_pl + nvt_o["cgd_f_per_um"] * w_fo + 0.05e-12
    c_out = mim_value(fig, P["follower"]["parts"]["c_out"])[0]
    c_os = C_LOAD + c2 + c_out + 0.1e-12
    w_raw, w_fs = loop(gm_s, a_fs, 1.0, c_shi, fo["gm"] + fo["gmb"] + fo["gds"], c_os)
    # the feedback factor near crossover: C2 against the input node, R1 (to the CSA's low output)
    # in parallel with the input device's gate; taken at the crossover that ZETA_AMP asks for
    c_g = amp["cgg_f_per_um"] * w_amp

    def beta(w):
        z_g = 1.0 / (1.0 / r1_nom + 1j * w * c_g)
        return abs(z_g / (z_g + 1.0 / (1j * w * c2)))

    b_x = beta(w_fs / (4 * ZETA_AMP ** 2))
    w_ua = w_raw * b_x                     # the loop's crossover
    w_s = w_raw / (1.0 + g / 2.0)          # the closed loop's pole in the band, where beta is 1/(1 + G/2)
    out["amp_c_hi_need_pf"] = gm_s * a_fs * b_x * 4 * ZETA_AMP ** 2 / w_fs * 1e12
    out["amp_beta_x"] = b_x
    out["amp_c_hi_par_pf"] = (c_shi - c_acc) * 1e12
    out.update(amp_gm_ms=gm_s * 1e3, amp_wu_ns=1e9 / w_ua, amp_wf_ns=1e9 / w_fs,
               amp_zeta=predict.damping(w_ua, w_fs), amp_band_ns=1e9 / w_s)

    # trim codes: peak time of each, the code nearest 50 ns
    ron_um = fig["ron"]["trim"]
    r_on1 = (ron_um / width(P, "shaper", "sw1a"), ron_um / width(P, "shaper", "sw1b"))
    r_on2 = (ron_um / width(P, "shaper", "sw2a"), ron_um / width(P, "shaper", "sw2b"))
    peaks, values, taus = {}, {}, {}
    for code in range(4):
        r1 = trimmed(fig, P, "r1", code, r_on1)
        r2 = trimmed(fig, P, "r2", code, r_on2)
        pz = 1.0 + r1 / r_pz
        tau1, tau2 = r1 * c1 / pz, r2 * c2
        t, v = predict.peak_hand(tau1, tau2, w_u, w_f, w_s)
        peaks[code] = (t + 0.5e-9) * 1e9     # the 1 ns pulse's centre
        values[code] = v / pz
        taus[code] = (tau1, tau2, r1)
    code = predict.nearest_code(peaks) if choose_code is None else choose_code
    tau1, tau2, r1 = taus[code]
    t_num, v_num = predict.peak_numeric(tau1, tau2, w_u, w_f, w_s)
    out.update(peaks_ns={str(k): v for k, v in peaks.items()}, code=code, peak_ns=peaks[code],
               peak_numeric_ns=(t_num + 0.5e-9) * 1e9, tau1_ns=tau1 * 1e9, tau2_ns=tau2 * 1e9)
    gain = g * values[code] * deficit / c_f            # V/C at the output
    out["shaper_peak"] = values[code]                  # the band-pass's peak over C1/C2, pole-zero included
    out["gain_mv_fc"] = gain * 1e-12
    # rise at 100 fC: bandwidth, and the follower's sink against what the step needs
    t_bw = predict.rise_10_90(w_u, w_f)
    need, avail, t_slew = predict.slew_time(Q_RISE / deficit, c_f, r1, K_CSA_FOL * ip, t_bw)
    # the slew and the closed loop's settling come one after the other: their 10-90 % times add as
    # a root sum of squares, as the rise times of cascaded stages do. The larger of the two alone
    # was 26 to 37 % under the pulse bench's rise at tt, ss and ff (issue: the netlist of step 3,
    # its pulse and linearity); the sum is within 5 %.
    out.update(rise_bw_ns=t_bw * 1e9, rise_slew_ns=t_slew * 1e9, rise_ns=math.hypot(t_bw, t_slew) * 1e9,
               rise_sink_need_ua=need * 1e6, rise_sink_ua=avail * 1e6)

    # headroom of the CSA output (down-going) and of the output (up-going)
    shift = I_LEAK * r_t
    step = Q_MAX * deficit / c_f
    i_vcas = ip / 4
    vx = i_vcas * (vx_a + vx_b)
    hi_min = vx + cas["vdsat_v"] + MARGIN_V
    floor = hi_min - fol["vgs"]
    low, room = predict.headroom(base, shift, step, floor)
    hi_base = base + fol["vgs"]
    top_room = vdd - hi_base - load["vdsat_v"] - MARGIN_V
    i_pz = (base - vvg) / (r_pz + r1)
    r2_nom = trimmed(fig, P, "r2", code, r_on2)
    out_base = vvg - i_pz * r2_nom         # the output is R2's far end; the follower's V_GS sits below it
    out_peak = out_base + gain * Q_MAX
    out_max = min(vdd - pl["vdsat_v"] - MARGIN_V - fo["vgs"], vdd - nvt_o["vdsat_v"] - MARGIN_V)
    out.update(csa_base_v=base, csa_shift_mv=shift * 1e3, csa_step_v=step, csa_low_v=low, csa_floor_v=floor,
               csa_room_mv=room * 1e3, csa_hi_base_v=hi_base, csa_top_room_mv=top_room * 1e3,
               vx_v=vx, v_vg=vvg, out_base_v=out_base, out_peak_v=out_peak, out_max_v=out_max,
               out_room_mv=(out_max - out_peak) * 1e3)

    # the hold and the loop (DR-18, DR-19)
    delta = vbl_offset(inp["vgs_v"], corner)
    i_idle = delta / r_t
    i_c = I_LEAK + i_idle
    corr = dev(data, corner, CORR_KEY, i_c / width(P, "rebalance", "corr"))
    gm_c = corr["gm_s_per_um"] * width(P, "rebalance", "corr")
    hold_v, hold_idle_v = (hold_level(data, P, corner, i, r_s) for i in (i_c, i_idle))
    out.update(vbl_offset_hand_mv=(BL_TOP / BL_BOT - T_RA / T_RC) * inp["vgs_v"] * 1e3,
               i_idle_na=i_idle * 1e9, hold_v=hold_v, hold_idle_v=hold_idle_v)
    leak = fig["leak"]["hold"]
    d_v = predict.droop(leak["buffered_a"], T_HOLD, c_hold)
    d_ic = d_v / (r_s + 1.0 / gm_c)
    ea = dev(data, corner, "nfet_01v8_lvt_l1", ip / 200 / width(P, "rebalance", "ea_pair"))
    g_e = ea["gm_s_per_um"] * width(P, "rebalance", "ea_pair")
    w_c = predict.crossover(g_e, c_hold, r_s + 1.0 / gm_c, r_t)
    out["r_pz_need_kohm"] = r_t * c_f / c1 / 1e3
    out["c_hold_need_pf"] = g_e * r_t ** 2 * c_f / (LOOP_TARGET * (r_s + 1.0 / gm_c)) * 1e12
    out.update(vbl_offset_mv=delta * 1e3, i_corr_na=i_c * 1e9, hold_leak_pa=leak["buffered_a"] * 1e12,
               hold_leak_open_pa=leak["open_a"] * 1e12, droop_mv=d_v * 1e3, d_icorr_na=d_ic * 1e9,
               d_csa_mv=d_ic * r_t * 1e3, ea_gm_us=g_e * 1e6, loop_wc_rftf=w_c * r_t * c_f,
               droop_unbuffered_mv=predict.droop(leak["open_a"], T_HOLD, c_hold) * 1e3)

    # supply: branches, and the DC through the resistive paths
    extra = [("csa: DC from the CSA output through r_a and r_c", base / (r_a + r_c)),
             ("shaper: DC from the CSA output through R_pz and R1", max(0.0, i_pz)),
             ("bias: V_bl's divider (inside its feed)", 0.0)]
    br = branches(ip, extra)
    out["branches_ua"] = [[name, i * 1e6] for name, i in br]
    out["idd_ua"] = sum(i for _, i in br) * 1e6

    # ENC: the step-1 model's terms, mapped onto this circuit, and the terms it lacks
    # the amplifier's load: its own channel noise, and p1's gate-filter resistor through the
    # filter, taken at 1/tau (the band's centre)
    pr_a, pr_b, _ = res_value(fig, P["bias"]["parts"]["pf_r"])
    c_pf = mim_value(fig, P["bias"]["parts"]["pf_c"])[0]
    gm_pl = pl["gm_s_per_um"] * w_pl
    w0 = 1.0 / (0.5 * (tau1 + tau2))
    s_filter = gm_pl ** 2 * 4.0 * kt * (pr_a + pr_b) / (1.0 + (w0 * (pr_a + pr_b) * c_pf) ** 2)
    m_load = (pl["gamma"] * gm_pl + s_filter / (4.0 * kt)) / (amp["gamma"] * gm_s)
    point = channel.Point(
        tau=0.5 * (tau1 + tau2), c_det=C_DET, i_leak=I_LEAK, c_f=c_f / channel.CAP[fig["cap_corner"]],
        c_par=C_PAR, in_key="nfet_01v8_lvt_l0p35", in_w=w_in, in_i=i_in,
        casc_key="nfet_01v8_lvt_l0p35", casc_density=i_in / w_cas,
        load_key=LOAD_KEY, load_density=i_in / w_load, i_ref=ip, filtered=True,
        filt_r=(fr_a + fr_b) / channel.RES[fig["res_corner"]], filt_c=c_filt / channel.CAP[fig["cap_corner"]],
        r_f=r_n / channel.RES[fig["res_corner"]],
        corr_key=CORR_KEY, corr_density=i_c / width(P, "rebalance", "corr"),
        corr_rs=r_s / channel.RES[fig["res_corner"]],
        c_sh1=c1 / channel.CAP[fig["cap_corner"]], c_sh2=c2 / channel.CAP[fig["cap_corner"]], g_a=deficit,
        gain_out=deficit * g / (E * c_f / channel.CAP[fig["cap_corner"]]),
        amp_key="nfet_01v8_lvt_l0p35", amp_i=i_amp, amp_density=i_amp / w_amp,
        amp_excess=(1.0 + m_load) * (1.0 + 2.0 / g) ** 2 / 2.0,
        fol_key="nfet_03v3_nvt_l0p5", fol_i=K_OUT_FOL * ip, fol_density=K_OUT_FOL * ip / w_fo, fol_gain=1.0,
        fol_bias_key="nfet_01v8_lvt_l1", fol_bias_density=K_OUT_FOL * ip / sink_wo, c_load=C_LOAD, c_out=0.0,
        i_bias=0.0, i_rebal=0.0)
    # the model's weights are a CR-RC's: its series terms take the tau of the CR-RC with this
    # band-pass's series weight, its parallel terms the tau with its parallel weight
    tau_s, tau_p = predict.weights(tau1, tau2, 1.0 / w_s, channel.FREQ)
    by_s = dict(channel.terms(data, replace(point, tau=tau_s), corner, measured))
    by_p = dict(channel.terms(data, replace(point, tau=tau_p), corner, measured))
    terms = []
    for name, _ in channel.TERMS:
        if name == "output follower, unshaped":
            continue        # inside the shaper amplifier's loop: see the wideband term
        terms.append(["model: " + name, (by_p if name in PARALLEL else by_s)[name]])
    out.update(tau_series_ns=tau_s * 1e9, tau_parallel_ns=tau_p * 1e9)
    r2_term = by_s["shaper RC resistor (kT/C)"]
    terms.append(["sizing: R_pz at the amplifier's input", r2_term * r2_nom / r_pz])
    s_amp = 4.0 * kt * amp["gamma"] / gm_s * (1.0 + m_load)
    v2 = s_amp * enbw(w_ua, w_fs)
    terms.append(["sizing: shaper amplifier, wideband (unity noise gain)", v2 / (gain * Q) ** 2])
    out["enc_terms_e"] = [[n, math.sqrt(max(v, 0.0))] for n, v in terms]
    out["enc_e"] = math.sqrt(sum(v for _, v in terms))
    # the fault of DR-12: the input device at a tenth of its width, the same current
    faulty = replace(point, in_w=w_in / 10.0)
    f_s = dict(channel.terms(data, replace(faulty, tau=tau_s), corner))
    f_p = dict(channel.terms(data, replace(faulty, tau=tau_p), corner))
    f_sum = sum((f_p if n in PARALLEL else f_s)[n] for n, _ in channel.TERMS if n != "output follower, unshaped")
    out["enc_fault_e"] = math.sqrt(f_sum + terms[-2][1] + terms[-1][1])
    out["m_load"] = m_load
    return out


# --- the choices that follow from the loops, at tt ----------------------------------------------

def mim_for(fig, c, largest=30):
    """(unit_um, count) of one capacitor of about c: whole-um units of at most `largest` um."""
    a, p = fig["mim"]["area_f_per_um2"], fig["mim"]["perim_f_per_um"]
    one = a * largest ** 2 + 4 * p * largest
    count = max(1, math.ceil(c / one))
    per = c / count
    side = (-4 * p + math.sqrt(16 * p * p + 4 * a * per)) / (2 * a)
    return max(2, round(side)), count


def trim_configs():
    """The unit resistors a trimmed resistor may take: (width um, squares) of res_xhigh_po, at
    least the kit's least length of 0.5 um."""
    return [(w, n) for w in (0.35, 0.69, 1.41) for n in range(1, 21) if n * w >= 0.5]


# the trim's branches in units of one resistor: (R0, trim[0]'s, trim[1]'s). Their conductances
# over R0's are a/x and a/y; code c = 2 trim[1] + trim[0] adds them, so R falls with the code.
TRIM_PATTERNS = [(2, 6, 3), (1, 2, 1), (1, 4, 2), (4, 10, 5), (3, 9, 4)]


def choose(data, figs, ips, blocks):
    """The compensation capacitors, the pole-zero resistor, the hold capacitor and the trimmed
    resistors, from analyses at tt: (cc_csa, cc_amp, rpz_units, hold, r1, r2).

    Trim: every pattern of TRIM_PATTERNS, every unit resistor of trim_configs() for R1, and for
    R2 every one with tau2 within 15 % of tau1 at code 1, tt; the choice is the one whose
    chosen code at each corner lands nearest 50 ns at its worst corner, then the nearer
    tau2/tau1, then the earlier pattern."""
    fig_tt, ip_tt = figs["tt"], ips["tt"]
    a = analyse(data, blocks, "tt", fig_tt, ip_tt, choose_code=2)
    cc_amp = mim_for(fig_tt, max(0.05e-12, (a["amp_c_hi_need_pf"] - a["amp_c_hi_par_pf"]) * 1e-12))
    unit = kitfig.res_unit(fig_tt, "0p35", 20)
    n = max(2, round(a["r_pz_need_kohm"] * 1e3 / unit))
    hold = mim_for(fig_tt, a["c_hold_need_pf"] * 1e-12)
    rpz = (n // 2, n - n // 2)
    # the CSA's compensation: the least C_cc whose bandwidth rise at tt reaches CSA_RISE_AIM, and at
    # least what ZETA asks for
    least = max(0.05e-12, (a["csa_c_hi_need_pf"] - a["csa_c_hi_par_pf"]) * 1e-12)

    def rise_bw(c):
        t = parts(mim_for(fig_tt, c), cc_amp, rpz, hold)
        return analyse(data, t, "tt", fig_tt, ip_tt, choose_code=2)["rise_bw_ns"] * 1e-9

    lo, hi = least, 20e-12
    if rise_bw(lo) < CSA_RISE_AIM:
        if rise_bw(hi) < CSA_RISE_AIM:
            raise SizingError(f"the CSA's rise stays under {CSA_RISE_AIM * 1e9:g} ns with 20 pF at csa_hi")
        for _ in range(40):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if rise_bw(mid) < CSA_RISE_AIM else (lo, mid)
    cc_csa = mim_for(fig_tt, hi if rise_bw(lo) < CSA_RISE_AIM else lo)
    trial = parts(cc_csa, cc_amp, rpz, hold)
    ctx = {}
    for c in CORNERS:
        x = analyse(data, trial, c, figs[c], ips[c], choose_code=2)
        c1, c2 = shaper_caps(figs[c], trial)
        r_pz = sum(res_value(figs[c], trial["shaper"]["parts"]["rpz"])[:2])
        ron = figs[c]["ron"]["trim"]
        ctx[c] = dict(w=(1e9 / x["csa_wu_ns"], 1e9 / x["csa_wf_ns"], 1e9 / x["amp_band_ns"]), c1=c1, c2=c2,
                      r_pz=r_pz, ron1=(ron / width(trial, "shaper", "sw1a"), ron / width(trial, "shaper", "sw1b")),
                      ron2=(ron / width(trial, "shaper", "sw2a"), ron / width(trial, "shaper", "sw2b")))

    def value(fig, cfg, pattern, code, r_on):
        u = kitfig.res_unit(fig, wtag(cfg[0]), cfg[1])
        return parallel(pattern[0] * u, pattern[1] * u, pattern[2] * u, code, r_on)

    def worst(cfg1, cfg2, pattern):
        out = 0.0
        for c in CORNERS:
            k = ctx[c]
            peaks = {}
            for code in range(4):
                r1 = value(figs[c], cfg1, pattern, code, k["ron1"])
                pz = 1.0 + r1 / k["r_pz"]
                t, _ = predict.peak_hand(r1 * k["c1"] / pz, value(figs[c], cfg2, pattern, code, k["ron2"]) * k["c2"],
                                         *k["w"])
                peaks[code] = (t + 0.5e-9) * 1e9
            out = max(out, abs(peaks[predict.nearest_code(peaks)] - TAU_TARGET * 1e9))
        return out

    best = None
    configs = trim_configs()
    for i, pattern in enumerate(TRIM_PATTERNS):
        for cfg1 in configs:
            tau1 = value(fig_tt, cfg1, pattern, 1, (1e-3, 1e-3)) * ctx["tt"]["c1"]
            if not 15e-9 <= tau1 <= 80e-9:
                continue
            for cfg2 in configs:
                tau2 = value(fig_tt, cfg2, pattern, 1, (1e-3, 1e-3)) * ctx["tt"]["c2"]
                if abs(tau2 / tau1 - 1.0) > 0.15:
                    continue
                score = (round(worst(cfg1, cfg2, pattern), 3), round(abs(tau2 / tau1 - 1.0), 4), i)
                if best is None or score < best[0]:
                    best = (score, (*cfg1, *pattern), (*cfg2, *pattern))
    if best is None:
        raise SizingError("no trimmed resistors put tau1 and tau2 within 15 % of each other")
    return cc_csa, cc_amp, rpz, hold, best[1], best[2]


# --- Magic: every call drawn, its area --------------------------------------------------------

MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile"]


def draw(sizes_path, out_path):
    """Runs design/sizing/draw.tcl on a sizes file; {(block, part): (cell, area, fingers)}."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIZES=str(sizes_path), OUT=str(out_path))
    try:
        done = subprocess.run(MAGIC + [str(rc), str(HERE / "draw.tcl")], cwd=ROOT, env=env, text=True,
                              capture_output=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError as err:
        raise SizingError(f"magic: {err}") from err
    errors = [l for l in (done.stdout + done.stderr).splitlines() if l.startswith("sizes:") and "um2" not in l]
    if not out_path.is_file():
        raise SizingError("magic drew no sizes: " + "; ".join(errors or [done.stderr.strip()[-300:]]))
    found = {}
    for line in out_path.read_text().splitlines():
        f = line.split()
        if len(f) != 5:
            raise SizingError(f"{out_path}: unparsed line {line!r}")
        found[(f[0], f[1])] = (f[2], float(f[3]), f[4])
    return found


# --- output --------------------------------------------------------------------------------------

def rnd(x, sig=5):
    """A float to `sig` significant digits, so that the file is the same on every run."""
    if isinstance(x, bool) or not isinstance(x, float):
        return x
    if x == 0 or not math.isfinite(x):
        return x
    return float(f"{x:.{sig}g}")


def tidy(obj):
    if isinstance(obj, dict):
        return {k: tidy(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [tidy(v) for v in obj]
    return rnd(obj)


PARALLEL = {"feedback resistance", "detector leakage 50 nA", "rebalance correction source"}
AIMS = {"enc": 800.0, "idd": 400.0, "area": 25000.0, "rise": 8.0}


def verdicts(pred, lim, area_total):
    """[(row, corner, value, limit text, margin, ok)] for the rows sizing predicts."""
    rows = []
    figure = {"enc": "enc_e", "idd": "idd_ua", "rise": "rise_ns", "gain": "gain_mv_fc", "peaking": "peak_ns"}
    for row in ("enc", "idd", "gain", "peaking", "rise"):
        lo, hi, unit = lim[row]
        for c in CORNERS:
            v = pred[c][figure[row]]
            ok, m = predict.margin(v, lo, hi)
            rows.append((row, c, v, unit, lo, hi, m, ok))
    lo, hi, unit = lim["area"]
    ok, m = predict.margin(area_total, lo, hi)
    rows.append(("area", "-", area_total, unit, lo, hi, m, ok))
    return rows


def limit_text(lo, hi, unit):
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g} {unit}"
    return (f"at most {hi:g} {unit}" if hi is not None else f"at least {lo:g} {unit}")


def check(sizes_path, areas_path):
    """make sizes-check: the cells and areas that Magic drew from a sizes file (draw.tcl's
    output) against the ones the file records. Returns the number of mismatches; a part drawn
    and not recorded, or recorded and not drawn, is one."""
    s = json.loads(Path(sizes_path).read_text())
    drawn = {}
    for line in Path(areas_path).read_text().splitlines():
        f = line.split()
        if len(f) != 5:
            raise SizingError(f"{areas_path}: unparsed line {line!r}")
        drawn[(f[0], f[1])] = (f[2], float(f[3]))
    bad = 0
    seen = set()
    for block, b in s["blocks"].items():
        for part, p in b["parts"].items():
            seen.add((block, part))
            got = drawn.get((block, part))
            if got is None:
                print(f"sizes-check: {block}.{part}: not drawn")
                bad += 1
                continue
            cell, area = got
            same = cell == p.get("cell") and abs(area - p.get("area_um2", -1.0)) <= 1e-4 * max(area, 1.0)
            print(f"sizes-check: {block}.{part:9s} {cell:70s} {area:10.3f} um2 {'' if same else 'DIFFERS from ' + str((p.get('cell'), p.get('area_um2')))}")
            bad += 0 if same else 1
    for key in drawn:
        if key not in seen:
            print(f"sizes-check: {key[0]}.{key[1]}: drawn, not in {sizes_path}")
            bad += 1
    print(f"sizes-check: {len(drawn)} calls drawn, {bad} differ from {sizes_path}")
    return bad


def model_at(corner, code, measured=None, sizes_path=SIZES, work=None):
    """The step-1 model's ENC (e) and its terms ([[name, e], ...]) for the sizes in sizes_path at one
    corner and trim code, with the input device's g_m and gate capacitance from `measured` where
    given ({"gm_in": S, "c_gate": F}): the figure enc_check compares with its .noise (DR-3)."""
    data = devices.load(DEVICES)
    sizes = json.loads(Path(sizes_path).read_text())
    blocks = sizes["blocks"]
    ip = solve_ip(data, corner, kit.corner(corner)["vdd"], sizes["values"]["r_p_ohm"])
    fig = kit_corner(data, blocks, corner, ip, work=work)
    a = analyse(data, blocks, corner, fig, ip, choose_code=code, measured=measured)
    return a["enc_e"], a["enc_terms_e"]


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="step 2: sizes of fuku_channel")
    ap.add_argument("--out", default=str(SIZES))
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--check", metavar="AREAS", help="compare draw.tcl's AREAS with --out's records, then stop")
    args = ap.parse_args(argv)
    if args.check:
        return 1 if check(args.out, args.check) else 0
    lim = limits()
    data = devices.load(DEVICES)

    # I_P and R_P
    vgs = dev(data, "tt", "nfet_01v8_lvt_l1", I_P / N1_D0_WIDTH)["vgs_v"]
    r_p = float(f"{(kit.corner('tt')['vdd'] - vgs) / I_P:.3g}")
    ips = {c: solve_ip(data, c, kit.corner(c)["vdd"], r_p) for c in CORNERS}

    blocks = parts((10, 1), (10, 1), (3, 3), (20, 1))
    figs = {c: kit_corner(data, blocks, c, ips[c]) for c in CORNERS}
    for _ in range(2):
        chosen = choose(data, figs, ips, blocks)
        blocks = parts(*chosen)
    pred = {c: analyse(data, blocks, c, figs[c], ips[c]) for c in CORNERS}

    # draw every call; areas
    WORK.mkdir(parents=True, exist_ok=True)
    provisional = WORK / "parts.json"
    provisional.write_text(json.dumps({"generated_by": GENERATED_BY, "blocks": blocks}, indent=1) + "\n")
    drawn = draw(provisional, WORK / "draw" / "areas.txt")
    areas = {}
    for block, b in blocks.items():
        for part, p in b["parts"].items():
            if (block, part) not in drawn:
                raise SizingError(f"magic drew no {block}.{part}")
            cell, area, fingers = drawn[(block, part)]
            if (block, part) == ("csa", "load") and fingers != f"d0,{LOAD_MULT},d1,{LOAD_MULT * N_LOAD}":
                raise SizingError(f"csa.load: magic drew fingers {fingers}, the prediction took "
                                  f"{LOAD_MULT} a ratio unit")
            p["cell"], p["area_um2"] = cell, area
            if fingers != "-":
                p["fingers"] = fingers
            areas[f"{block}.{part}"] = area
    area_sum, area_total = predict.area_total(areas, ROUTING)

    # the trim code's second calculation at tt (issue: within 2 %)
    for c in CORNERS:
        pred[c]["peak_dev_pct"] = 100.0 * (pred[c]["peak_ns"] / pred[c]["peak_numeric_ns"] - 1.0)
        if not predict.agree(pred[c]["peak_ns"], pred[c]["peak_numeric_ns"], PEAK_AGREE_PCT):
            raise SizingError(f"{c}: the hand peak {pred[c]['peak_ns']:.2f} ns and scipy.signal's "
                              f"{pred[c]['peak_numeric_ns']:.2f} ns differ by more than {PEAK_AGREE_PCT} %")

    values = {
        "r_p_ohm": r_p, "r_p_about": "external resistor from vdd to pin rp (Gola et al., section 4); a bench element",
        "i_p_ua": {c: ips[c] * 1e6 for c in CORNERS},
        "polarity": "positive: the charge enters the input; the CSA output falls, the output rises",
        "trim": {"bits": "trim[0] and trim[1] each join a branch in parallel with R1's and R2's fixed branch, "
                          "through a switch at the amplifier's input; code = 2 trim[1] + trim[0]; factor: R over "
                          "R at code 0",
                 "units": "R0 : trim[0] : trim[1] = " + " : ".join(str(u) for u in chosen[4][2:]),
                 "factor": {str(k): predict.trim_factor(k, *chosen[4][2:]) for k in range(4)},
                 "code": {c: pred[c]["code"] for c in CORNERS}},
        "v_bl": f"V_GS multiplier on an input replica: (1 + r_top/r_bot) V_GS, r_top : r_bot = {BL_TOP}:{BL_BOT}; "
                f"{pred['tt']['vbl_offset_mv']:.0f} mV over the CSA baseline at tt with the replica's measured DIBL",
        "area_sum_um2": area_sum, "routing_allowance": ROUTING, "area_um2": area_total,
    }
    keep = ("i_p_ua", "idd_ua", "enc_e", "enc_fault_e", "gain_mv_fc", "code", "peak_ns", "peak_numeric_ns", "rise_ns",
            "csa_base_v", "csa_room_mv", "out_base_v", "out_room_mv", "droop_mv", "d_csa_mv", "loop_wc_rftf",
            "hold_leak_pa", "vbl_offset_mv", "i_corr_na", "hold_v", "hold_idle_v", "c_hold_pf", "peaks_ns",
            "c_f_pf", "csa_deficit", "gain_c1_c2", "shaper_peak", "tau1_ns", "tau2_ns", "rise_bw_ns", "rise_slew_ns")
    sizes = {"generated_by": GENERATED_BY, "kit": "sky130A", "blocks": blocks, "values": values,
             "predicted": {c: {k: pred[c][k] for k in keep} for c in CORNERS}}
    text = json.dumps(tidy(sizes), indent=1) + "\n"
    Path(args.out).write_text(text)

    rep = report(pred, lim, blocks, values, areas, area_sum, area_total)
    Path(args.report).write_text(rep)
    print(rep)
    print(f"sizing: wrote {args.out} and {args.report}")
    return 0


def report(pred, lim, blocks, values, areas, area_sum, area_total):
    f1 = lambda v: f"{v:.1f}"     # noqa: E731
    f0 = lambda v: f"{v:.0f}"     # noqa: E731
    L = ["<!-- generated by `make sizes` (design/sizing/sizing.py); do not edit -->",
         "# fuku_channel: step-2 sizing and its predictions", "",
         f"Generated by `make sizes` at commit {model.commit(COMMIT_PATHS)}, from design/model/devices.json and one ngspice run a "
         "corner (design/sizing/kitfig.py). Nothing here is a simulation of the channel: these are hand "
         "predictions from the kit's figures, for design/sizes.json. The benches of step 4 decide.", "",
         "## 0. The circuit, and where it departs from the plan", "",
         "The circuit is described in the README (step 2, the circuit); its parts are in section 8 and in "
         "design/sizes.json. Departures from \"fuku-tiles: architecture\", section 3:", "",
         "- The charge is positive (into the input): the CSA output falls from about 0.85 V, set by a "
         "T-network DC feedback at V_GS(input) x (1 + r_a/r_c), and the output rises from about 0.47 V.",
         "- The CSA closes its loop through a native follower (Gola et al., section 4), so its output "
         "drives the shaper's input resistance linearly.",
         "- The shaper is one inverting band-pass amplifier (C1 + R1 in, R2 || C2 back, R_pz across C1) of "
         "the CSA's own form; its native follower is the output follower, inside its loop.",
         "- The trim switches parallel branches at the amplifier's input, not resarray taps (section 4).",
         "- The bias sets every branch by equal fingers of I_P, not by resistor ratios: at tens of uA a "
         "0.1 V drop needs a few kOhm, about one unit of res_xhigh_po (2 kOhm a square), too few to ratio.", "",
         "## 1. The rows at tt, ss and ff", "",
         "Margin: distance to the nearer limit, positive inside. The project's own aims beside the limits: "
         "ENC 800 e, idd 400 uA, area 25000 um2, rise 8 ns.", ""]
    rows = []
    for row, c, v, unit, lo, hi, m, ok in verdicts(pred, lim, area_total):
        aim = AIMS.get(row)
        aim_t = "" if aim is None else ("met" if v <= aim else "not met")
        rows.append([row, c, f"{v:.4g}" if row != "area" else f0(v), limit_text(lo, hi, unit),
                     f"{m:+.4g}", "within" if ok else "PAST THE LIMIT", aim_t])
    L += [model.table(["row", "corner", "predicted", "limit", "margin", "verdict", "own aim"], rows), ""]
    L += ["The trim code at each corner is the one whose predicted peak is nearest 50 ns: " +
          ", ".join(f"{c} code {pred[c]['code']}" for c in CORNERS) + ".", ""]

    L += ["## 2. Branch currents", "", f"I_P from the external R_P = {values['r_p_ohm'] / 1e3:.3g} kOhm "
          "(pin rp to vdd), through n1.d0's V_GS at each corner.", ""]
    names = [n for n, _ in pred["tt"]["branches_ua"]]
    rows = [[n] + [f"{dict(pred[c]['branches_ua'])[n]:.2f}" for c in CORNERS] for n in names]
    rows.append(["**total idd**"] + [f"**{pred[c]['idd_ua']:.1f}**" for c in CORNERS])
    L += [model.table(["branch", "tt uA", "ss uA", "ff uA"], rows), ""]

    L += ["## 3. ENC, term by term", "",
          "Terms marked model are the step-1 model's (design/model/channel.py, \"fuku_channel: the step-1 ENC "
          "model\") with this circuit's sizes; its follower term is left out, since the output follower "
          "sits inside the shaper amplifier's loop. Terms marked sizing are this circuit's own: R_pz's noise "
          "current at the amplifier's input (the R2 term times R2/R_pz), and the amplifier's input noise at "
          "unity noise gain over the loop's closed-loop band (4 k T gamma (1 + m)/g_m times that band). "
          "The shaper amplifier's in-band noise is the model's gain-stage term, with an excess "
          "(1 + m)(1 + 2/G)^2/2: its load's noise (m), and the band-pass's noise gain 1 + G/2 at 1/tau, "
          "referred at the CR-RC weight.", ""]
    names = [n for n, _ in pred["tt"]["enc_terms_e"]]
    rows = [[n] + [f0(dict(pred[c]["enc_terms_e"])[n]) for c in CORNERS] for n in names]
    rows.append(["**total**"] + [f"**{pred[c]['enc_e']:.0f}**" for c in CORNERS])
    L += [model.table(["term", "tt e", "ss e", "ff e"], rows), ""]
    L += ["The fault of DR-12, the input device at a tenth of its width at the same current, by the same "
          "terms: " + ", ".join(f"{pred[c]['enc_fault_e']:.0f} e at {c}" for c in CORNERS) +
          " (spec:enc: at most 1200 e).", ""]

    L += ["## 4. Peaking and its trim (DR-6)", "",
          "R1 and R2 are each a fixed branch R0 with two more branches in parallel, trim[0]'s and trim[1]'s, "
          f"of {values['trim']['units']} units of one resistor; each branch meets the amplifier's input "
          "through its switch (their kit on-resistance counted), so the switches sit at that quiet node and "
          "never where the output swings. Code c = 2 trim[1] + trim[0]; R over R at code 0: " +
          ", ".join(f"code {k} {v:.3f}" for k, v in values["trim"]["factor"].items()) + ". "
          "A series trim of resarray taps would put its switches on nodes that move with the signal. "
          "Peak: the CR-RC's closed form moved by the CSA's "
          "closed loop and the amplifier's band (design/sizing/predict.py, peak_hand), plus 0.5 ns for the "
          "1 ns pulse's centre. The second calculation is the step response of the same chain by "
          "scipy.signal (peak_numeric); make sizes fails if the two differ by more than 2 % at any "
          "corner's code.", ""]
    rows = []
    for c in CORNERS:
        p = pred[c]
        rows.append([c] + [f1(p["peaks_ns"][str(k)]) for k in range(4)] +
                    [str(p["code"]), f1(p["peak_numeric_ns"]), f"{p['peak_dev_pct']:+.2f} %"])
    L += [model.table(["corner", "code 0 ns", "code 1 ns", "code 2 ns", "code 3 ns", "code", "scipy.signal ns",
                 "hand - scipy"], rows), ""]
    rows = [[c, f1(pred[c]["tau1_ns"]), f1(pred[c]["tau2_ns"]), f"{pred[c]['gain_c1_c2']:.3f}",
             f"{pred[c]['gain_mv_fc']:.3f}"] for c in CORNERS]
    L += [model.table(["corner", "tau1 ns (CR)", "tau2 ns (RC)", "C1/C2", "gain mV/fC"], rows), ""]

    L += ["## 5. The CSA's rise and the two loops", "",
          "Rise: the 10-90 % of the CSA's closed loop (its cascode-drain integrator and the follower's pole), "
          "and whether the follower's sink carries what a 100 fC step needs (Cf's charge over the rise and "
          "R1's current at the full step); where it does not, the slew-limited time. The rise is the root sum "
          "of squares of the two, which came within 5 % of the pulse bench at tt, ss and ff (issue: the netlist of step 3, its pulse and linearity; the "
          "larger of the two alone was 26 to 37 % under). A0: the CSA's open-loop gain, g_m of the input device through the "
          "follower over the load's output conductance; the charge kept on Cf is 1 / (1 + C_in / (A0 Cf)), "
          "and the gain, the step and the shaper's noise terms carry it. The amplifier's loop: its crossover "
          "with the feedback factor of C2 against R1 and the input device's gate there.", ""]
    rows = [[c, f"{pred[c]['gm_in_ms']:.2f}", f"{pred[c]['c_in_pf']:.2f}", f"{pred[c]['csa_a0']:.0f}",
             f"{pred[c]['csa_deficit']:.3f}", f1(pred[c]["csa_wu_ns"]),
             f1(pred[c]["csa_wf_ns"]), f"{pred[c]['csa_zeta']:.2f}", f1(pred[c]["rise_bw_ns"]),
             f"{pred[c]['rise_sink_need_ua']:.0f} / {pred[c]['rise_sink_ua']:.0f}", f1(pred[c]["rise_ns"]),
             f1(pred[c]["amp_wu_ns"]), f1(pred[c]["amp_wf_ns"]), f"{pred[c]['amp_zeta']:.2f}"]
            for c in CORNERS]
    L += [model.table(["corner", "g_m in mS", "C_in pF", "A0", "charge kept", "CSA 1/w_u ns", "1/w_f ns", "zeta", "rise (band) ns",
                 "sink need/has uA", "rise ns", "amp 1/w_u ns", "1/w_f ns", "zeta"], rows), ""]

    L += ["## 6. Headroom (second review of the plan, case 1)", "",
          "The CSA output falls from its baseline V_GS(input) (1 + r_a/r_c). Before rebalance, 50 nA through "
          "the T-network's transresistance r_t moves it down; the 300 fC step moves it further. Its floor: "
          "V_cas's drop (the input device's V_DS), the cascode's V_dsat and 50 mV, less the follower's V_GS. "
          "At the top, the load keeps its V_dsat and 50 mV. The output rises from its baseline by 300 fC "
          "times the gain, against the load's and the follower's saturation.", ""]
    rows = [[c, f"{pred[c]['csa_base_v']:.3f}", f0(pred[c]["csa_shift_mv"]), f"{pred[c]['csa_step_v']:.3f}",
             f"{pred[c]['csa_floor_v']:.3f}", f0(pred[c]["csa_room_mv"]), f0(pred[c]["csa_top_room_mv"]),
             f"{pred[c]['out_base_v']:.3f}", f"{pred[c]['out_peak_v']:.3f}", f"{pred[c]['out_max_v']:.3f}",
             f0(pred[c]["out_room_mv"])] for c in CORNERS]
    L += [model.table(["corner", "CSA base V", "50 nA shift mV", "300 fC step V", "floor V", "margin mV",
                 "top margin mV", "out base V", "out at 300 fC V", "out max V", "margin mV"], rows), ""]

    L += ["## 7. The rebalance loop and the hold over a real 40 ms period "
          "(second review, case 2; DR-18, DR-19)", "",
          "V_bl is the replica's V_GS times 1 + r_top/r_bot, and the CSA's own baseline is the input device's "
          "V_GS times 1 + r_a/r_c. From the devices table alone the two V_GS are equal, and V_bl would sit "
          f"({BL_TOP}/{BL_BOT} - {T_RA}/{T_RC}) V_GS over the baseline (the hand column below). That hand figure "
          "leaves out the replica's DIBL. The replica runs at V_DS = V_bl, about 0.85 V, the input device at "
          "about 0.2 V, and devices.json is taken at 0.4 V. Scratch ngspice ops of the wired loop (not a "
          "committed bench, with sample tied high so that the loop is closed at DC) gave the replica "
          "0.4873 / 0.4709 / 0.5097 V of V_GS and the input device 0.5066 / 0.4902 / 0.5304 V at tt / ss / ff. "
          "With r_top : r_bot at 15 : 20, V_bl came out at 0.853 / 0.824 / 0.892 V, 8 to 10 mV under the "
          "baseline, and with no leakage the loop ran into its floor. "
          f"r_top : r_bot = {BL_TOP} : {BL_BOT} was chosen from those ops. The offset column takes the measured "
          "V_GS difference (REPLICA_DIBL in design/sizing/sizing.py) times 1 + r_top/r_bot off the hand figure. "
          f"With {BL_TOP} : {BL_BOT} the scratch runs held the CSA output within 4 mV of V_bl once the loop had "
          "settled, with and without 50 nA, so the loop sinks the offset over r_t (the standing current) on top "
          "of the leakage.", "",
          "The hold level is the correction source's V_GS (nfet_01v8_lvt_l16 at 0.42 um) plus I_corr R_s. It "
          f"must sit in about {HOLD_RANGE[0]:g} to {HOLD_RANGE[1]:g} V, where the error amplifier's output and "
          "the hold buffer's input both work. The devices table is taken on 5 um fingers with the body at the "
          "source, so this level leaves out the narrow device's threshold shift and its body effect (its "
          "source sits at I_corr R_s), and it comes out under the levels of the scratch transients. Those "
          "gave 0.615 / 0.596 / 0.634 V with no leakage and 0.852 / 0.876 / 0.829 V with 50 nA at tt / ss / ff.", ""]
    rows = [[c, f1(pred[c]["vbl_offset_hand_mv"]), f1(pred[c]["vbl_offset_mv"]), f"{pred[c]['r_t_mohm']:.3f}",
             f1(pred[c]["i_idle_na"]), f"{pred[c]['r_s_mohm']:.2f}", f"{pred[c]['hold_idle_v']:.3f}",
             f"{pred[c]['hold_v']:.3f}"] for c in CORNERS]
    L += [model.table(["corner", "V_bl offset, hand mV", "V_bl offset mV", "r_t MOhm", "standing nA", "R_s MOhm",
                       "hold, no leakage V", "hold, 50 nA V"], rows), ""]
    L += ["The hold node meets one junction, sw_b's drain: p+ in an n-well tied to the middle node. While "
          "sample is low the buffer holds that node at the hold level. Leakage is the kit model's, out of the "
          "hold node through sw_b off (gate at vdd) with its far end and its well at the hold level, and beside "
          "it with both 0.3 V lower (no buffer). With nothing across it the model gives the buffered switch "
          f"at most {max(abs(pred[c]['hold_leak_pa']) for c in CORNERS) * 1e-12:.2g} A, so the droop here is "
          "negligible. The hold's real droop comes from the buffer's offset of a few mV across sw_b and from "
          "leakage the model does not give (the MIM, the gates on the hold node). Droop = I t / C_h over 40 ms; "
          "the correction current moves by droop / (R_s + 1/g_m), the CSA baseline by that times r_t (own check: "
          "at most 30 mV). Loop: crossover x r_t Cf (DR-18: at most 0.5). C_h is sized for "
          f"{LOOP_TARGET:g} at tt and rounded to whole MIM units.", ""]
    rows = [[c, f"{pred[c]['hold_leak_pa']:.3g}", f"{pred[c]['hold_leak_open_pa']:.3g}",
             f"{pred[c]['c_hold_pf']:.2f}", f"{pred[c]['droop_mv']:.2f}", f"{pred[c]['droop_unbuffered_mv']:.2f}",
             f"{pred[c]['d_icorr_na']:.3f}", f"{pred[c]['d_csa_mv']:.2f}", f"{pred[c]['i_corr_na']:.1f}",
             f"{pred[c]['loop_wc_rftf']:.2f}"] for c in CORNERS]
    L += [model.table(["corner", "leak pA", "unbuffered pA", "C_h pF", "droop mV", "unbuffered mV",
                 "change of I_corr nA", "CSA moves mV", "I_corr nA", "w_c r_t Cf"], rows), ""]

    L += ["## 8. Area", "", f"Each primitive's area as its generator reports it (Magic, design/sizing/draw.tcl). "
          f"Sum {area_sum:.0f} um2; with a routing allowance of {ROUTING * 100:.0f} % the channel is "
          f"{area_total:.0f} um2 (limit 40000 um2, own aim 25000 um2).", ""]
    rows = []
    for block, b in blocks.items():
        tot = sum(p["area_um2"] for p in b["parts"].values())
        rows.append([f"**{block}**", "", f"**{tot:.0f}**"])
        for part, p in b["parts"].items():
            o = " ".join(f"{k} {v}" if v is not True else k for k, v in p["opts"].items())
            rows.append([f"{block}.{part}", f"fuku::{p['call']} {o}", f"{p['area_um2']:.0f}"])
    L += [model.table(["part", "call", "um2"], rows), ""]

    L += ["## 9. What these predictions leave out", "",
          "- The CSA's pole-zero cancellation is taken as exact (R_pz C1 = r_t Cf at every corner, both being "
          "ratios); the hold and loop figures assume the loop settled.",
          "- Junction capacitances are the kit's gate-edge sidewall only (design/model/devices.py); 0.05 pF "
          "of wiring is added at each high-impedance node, 0.15 pF at the CSA output. The input wiring, ring "
          "and pad are 0.3 pF (assumed).",
          "- Currents: every mirror output at its ratio of I_P, with no V_DS error; the DC paths through "
          "r_a and r_c and through R_pz are counted.",
          "- V_bl takes the replica's DIBL from scratch ops, not from the kit's tables. The hold level leaves "
          "out the correction source's narrow-width shift and body effect (section 7).",
          "- The INL and the PSRR are not predicted here.", ""]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SizingError, kitfig.KitFigError, kit.KitError, devices.DevicesError, predict.PredictError) as err:
        print(f"sizing: {err}", file=sys.stderr)
        sys.exit(1)
