"""The second simulation of the ENC model (issue 9, "Checks of the model").

design/model/enc_point.sp: one nfet_01v8_lvt (W = 100 um, L = 0.35 um, 20 fingers) at 200 uA,
10 pF on its gate, its drain current into an ideal CR-RC. ENC from the run = onoise_total over
the transient's gain per electron. The model at that run's own operating point:
    C_in = 10 pF + the gate capacitance of the ac run (cgg_ac)
    S_v  = 4 k T gamma / g_m              (g_m of the run)
    A    = kf_v2_um2 / (W L), exponent af
    ENC^2 = enc.series_white(C_in, S_v, tau) + enc.series_flicker(C_in, A, af, tau)
gamma, kf_v2_um2 and af are the kit's figures in design/model/devices.json at the run's
current density (id / W), read through devices.at.

Two shaping times: tau = 50 ns (the channel's) and tau = 5 us, where the 1/f term is about half
of ENC^2; at 50 ns it is under 1 %, so only the second point tests it. Each model ENC is within
10 % of the run's, or the exit code is 1.

    python3 design/model/enc_point.py [--corner tt]   runs the deck, saves and compares
    python3 design/model/enc_point.py --figures FILE  compares a saved set, no ngspice

The saved set (build/model/enc_point/<corner>/figures.txt) holds the deck's figures and the
device figures that the model used, so --figures needs neither ngspice nor devices.json.
Exit 0: both within 10 %. Exit 1: one past. Exit 2: the check can't run (a missing or garbled
figure, a failed ngspice run, a missing devices.json); never a pass.
"""
import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import enc  # noqa: E402
import kit  # noqa: E402

DECK = HERE / "enc_point.sp"
DEVICES = HERE / "devices.json"
RUNS = kit.ROOT / "build" / "model" / "enc_point"
KEY = "nfet_01v8_lvt_l0p35"
W_UM = 100.0
L_UM = 0.35
C_DET = 10e-12              # F
LIMIT_PCT = 10.0
POINTS = {"": 50e-9, "_long": 5e-6}   # figure suffix: tau [s]

# name: True when the value must be > 0
DECK_FIGURES = {"id": True, "gm": True, "cgg_op": True, "cgg_ac": True, "cin_ac": True, "rt_ohm": True}
for _s in POINTS:
    DECK_FIGURES.update({f"onoise_total{_s}_v": True, f"onoise_flicker{_s}_v": True,
                         f"onoise_channel{_s}_v": True, f"gain{_s}_v_e": True, f"sim_enc{_s}_e": True,
                         f"t_peak{_s}_ns": True})
DEVICE_FIGURES = {"gamma": True, "kf_v2_um2": True, "af": True, "temp_c": False}
REQUIRED = {**DECK_FIGURES, **DEVICE_FIGURES}


class CheckError(Exception):
    """A figure set or a run that can't give a comparison."""


def read(text, names=REQUIRED):
    """The named figures of a `name = number` text. Missing, garbled or non-positive: CheckError."""
    try:
        found = kit.figures(text)
    except kit.KitError as err:
        raise CheckError(str(err)) from err
    problems = []
    for name, positive in names.items():
        if name in found:
            value = found[name]
            if not math.isfinite(value) or (positive and value <= 0.0):
                problems.append(f"{name} = {value:g} is not a positive number")
            continue
        line = next((ln.strip() for ln in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", ln)), None)
        problems.append(f"garbled: '{line}'" if line else f"missing: {name}")
    if problems:
        raise CheckError("; ".join(problems))
    for s in POINTS:
        ratio = found[f"onoise_total{s}_v"] / found[f"gain{s}_v_e"]
        if abs(ratio / found[f"sim_enc{s}_e"] - 1.0) > 1e-6:
            raise CheckError(f"sim_enc{s}_e = {found[f'sim_enc{s}_e']:g} is not onoise_total{s}_v / gain{s}_v_e"
                             f" = {ratio:g}")
    return found


def model(fig, tau, s=""):
    """The model's terms at the run's operating point and the comparison with the run, for the
    point of figure suffix s ("" or "_long"): a dict of figure names, the suffix in each."""
    kt = enc.K * enc.kelvin(fig["temp_c"])
    c_in = C_DET + fig["cgg_ac"]
    s_v = 4.0 * kt * fig["gamma"] / fig["gm"]
    a = fig["kf_v2_um2"] / (W_UM * L_UM)
    white = enc.series_white(c_in, s_v, tau)
    flicker = enc.series_flicker(c_in, a, fig["af"], tau)
    total = math.sqrt(white + flicker)
    sim = fig[f"sim_enc{s}_e"]
    onoise = fig[f"onoise_total{s}_v"]
    # the ideal chain's gain: a step gm Q / C_in in i_D, times rt, through the CR-RC's peak 1/e
    gain = fig["rt_ohm"] * fig["gm"] * enc.Q / (enc.E * c_in)
    return {
        f"tau{s}_ns": tau * 1e9,
        f"model_c_in{s}_f": c_in,
        f"model_s_v{s}_v2_hz": s_v,
        f"model_a{s}_v2": a,
        f"model_enc_white{s}_e": math.sqrt(white),
        f"model_enc_flicker{s}_e": math.sqrt(flicker),
        f"model_white_share{s}_pct": 100.0 * white / (white + flicker),
        f"model_flicker_share{s}_pct": 100.0 * flicker / (white + flicker),
        f"sim_flicker_share{s}_pct": 100.0 * (fig[f"onoise_flicker{s}_v"] / onoise) ** 2,
        f"model_gain_dev{s}_pct": 100.0 * (gain / fig[f"gain{s}_v_e"] - 1.0),
        f"model_noise_dev{s}_pct": 100.0 * (total * gain / onoise - 1.0),
        f"model_enc{s}_e": total,
        f"sim_enc{s}_e": sim,
        f"model_dev{s}_pct": 100.0 * (total - sim) / sim,
    }


def compare(fig):
    """The `name = number` lines of both points, and whether both are within the limit."""
    lines, ok = [], True
    for s, tau in POINTS.items():
        terms = model(fig, tau, s)
        lines += [f"{name} = {value:.6g}" for name, value in terms.items()]
        ok = ok and abs(terms[f"model_dev{s}_pct"]) <= LIMIT_PCT
    return lines, ok


def run(corner_name):
    """Runs the deck at a corner; returns the saved set's text (deck figures and device figures)."""
    entry = kit.corner(corner_name)
    try:
        import devices
    except ImportError as err:
        raise CheckError(f"no device figures: {err}") from err
    title, body = DECK.read_text().split("\n", 1)
    folder = RUNS / corner_name
    out = kit.run(f"{title}\n{kit.header(entry)}{body}", folder)
    fig = read(out, DECK_FIGURES)
    if not DEVICES.is_file():
        raise CheckError(f"no {DEVICES}")
    at = devices.at(devices.load(DEVICES), corner_name, KEY, fig["id"] / W_UM)
    extra = [f"{name} = {float(at[name]):.10g}" for name in ("gamma", "kf_v2_um2", "af")]
    extra.append(f"temp_c = {entry['temp']:g}")
    saved = (f"* enc_point figures at {corner_name}: the deck's (design/model/enc_point.sp) and the device figures"
             f" of {KEY} at {fig['id'] / W_UM:.6g} A/um ({DEVICES.name}), written by design/model/enc_point.py\n"
             + "\n".join(ln for ln in out.splitlines() if re.fullmatch(rf"\s*[A-Za-z_][\w.]*\s*=\s*{kit.NUMBER}\s*", ln))
             + "\n" + "\n".join(extra) + "\n")
    (folder / "figures.txt").write_text(saved)
    return saved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--figures", type=Path, help="a saved set of `name = number` lines; no ngspice")
    args = parser.parse_args(argv)
    try:
        if args.figures:
            if not args.figures.is_file():
                raise CheckError(f"no figure file {args.figures}")
            text = args.figures.read_text()
        else:
            text = run(args.corner)
        fig = read(text)
        lines, ok = compare(fig)
    except Exception as err:  # noqa: BLE001 - any failure is exit 2, never 1 (past the limit) or 0
        print(f"enc_point: FAIL, can't compare: {type(err).__name__}: {err}")
        return 2
    print("\n".join(lines))
    if ok:
        print(f"enc_point: PASS: the model within {LIMIT_PCT:g} % of the run at both points")
    else:
        print(f"enc_point: FAIL: the model past {LIMIT_PCT:g} % of the run")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
