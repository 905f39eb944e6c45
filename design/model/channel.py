"""The MOS form of Gola et al.'s eq. (2) for fuku_channel: one function for each noise term.

ENC^2 (electrons^2) of the channel is the sum of the terms. Each term takes a Corner view (the
point's sizes with the kit's device figures at one corner, class Corner) and returns ENC^2 in e^2.
Densities are one-sided, per Hz. Series terms act on the input capacitance C_in; parallel terms
are currents at the CSA input; the shaper and follower terms are referred to the input through
the charge gain. Frequency-shaped densities are integrated on a fixed log grid from 1 kHz to
10 GHz, the span of the channel's noise bench ("fuku-tiles: architecture", section 4).

The point (class Point) is the first split of "fuku-tiles: architecture", section 3 (blocks and
their budgets); every value that the plan does not give is marked as an assumption in ASSUMED.
Sizing (step 2) owns the final values.
"""
import math
from dataclasses import dataclass, replace

import numpy as np

import devices
from enc import E, K, Q, kelvin, parallel_white, series_flicker, series_white

F_LO, F_HI = 1e3, 1e10
FREQ = np.logspace(math.log10(F_LO), math.log10(F_HI), 7001)

# Passive corners ("fuku-tiles: architecture", section 2): res_xhigh_po +15 / -15 %, a MIM unit
# +13.6 / -12.7 %, both against typical.
RES = {"typ": 1.0, "high": 1.15, "low": 0.85}
CAP = {"typ": 1.0, "high": 1.136, "low": 0.873}


@dataclass(frozen=True)
class Point:
    tau: float = 50e-9            # s, CR = RC = tau; peaking at 50 ns (specification)
    c_det: float = 10e-12         # F, detector (specification)
    i_leak: float = 50e-9         # A, detector leakage (specification, row baseline)
    c_f: float = 0.8e-12          # F, fuku::mimarray -unit_um 10 -count 4 (architecture, section 3)
    c_par: float = 0.3e-12        # F, input wiring, ring and pad (assumption)
    in_key: str = "nfet_01v8_lvt_l0p35"
    in_w: float = 200.0           # um, input device total width
    in_i: float = 250e-6          # A, CSA branch (architecture: 200 to 250 uA)
    casc_key: str = "nfet_01v8_lvt_l0p35"
    casc_density: float = 10e-6   # A/um (assumption)
    load_key: str = "pfet_01v8_lvt_l1"
    load_density: float = 3e-6    # A/um (assumption)
    i_ref: float = 10e-6          # A, load mirror reference (assumption; bias under 15 uA)
    filtered: bool = True         # gate filter on the load mirror (DR-8)
    filt_r: float = 10e6          # Ohm, res_xhigh_po (assumption)
    filt_c: float = 5e-12         # F, MIM (assumption)
    r_f: float = 10e6             # Ohm, DC feedback (architecture, DR-17: 10 MOhm)
    corr_key: str = "pfet_01v8_lvt_l1"
    corr_density: float = 1e-7    # A/um (assumption)
    corr_rs: float = 6e6          # Ohm, degeneration, 0.3 V at 50 nA (assumption)
    c_sh1: float = 4e-12          # F, CR capacitor (architecture: about 4 pF each)
    c_sh2: float = 4e-12          # F, RC capacitor
    g_a: float = 1.0              # gain ahead of the CR (assumption: none)
    gain_out: float = 1.5e12      # V/C at the output at tt: 1.5 mV/fC, mid of the gain row
    amp_key: str = "nfet_01v8_lvt_l0p5"
    amp_i: float = 60e-6          # A, shaper gain stage (architecture: about 60 uA)
    amp_density: float = 5e-6     # A/um (assumption)
    amp_excess: float = 1.2       # input-referred density over its device's: one device, resistor load (assumption)
    fol_key: str = "nfet_03v3_nvt_l0p5"
    fol_i: float = 40e-6          # A, output follower (architecture: about 40 uA)
    fol_density: float = 5e-6     # A/um (assumption)
    fol_gain: float = 0.85        # follower's voltage gain (assumption)
    fol_bias_key: str = "nfet_01v8_lvt_l1"
    fol_bias_density: float = 10e-6  # A/um (assumption)
    c_load: float = 1e-12         # F, output load (specification)
    c_out: float = 3e-12          # F, MIM at the output node, filtering the follower (assumption; DR-11)
    i_bias: float = 5e-6          # A, resistor-ratio network besides i_ref (assumption)
    i_rebal: float = 20e-6        # A, rebalance loop (architecture: under 20 uA)

    def supply(self):
        """Quiescent supply current of the channel at this split, A."""
        return self.in_i + self.i_ref + self.i_bias + self.amp_i + self.fol_i + self.i_rebal

    def g_b(self):
        """Gain between the CR and the RC that gives gain_out at tt with the nominal C_f."""
        return self.gain_out * E * self.c_f / (self.g_a * self.fol_gain)


ASSUMED = {
    "c_par": "input wiring, guard ring and pad capacitance",
    "casc_density": "cascode current density",
    "load_density": "load current density, long L for low gm/ID",
    "i_ref": "load mirror reference; N = in_i / i_ref",
    "filt_r": "gate filter resistor (res_xhigh_po)",
    "filt_c": "gate filter capacitor (MIM)",
    "corr_density": "correction source current density",
    "corr_rs": "correction source degeneration, 0.3 V at 50 nA",
    "g_a": "gain ahead of the CR",
    "amp_density": "shaper gain stage density; all of amp_i in one device",
    "amp_excess": "gain stage input noise over its device's: one common-source device, resistor load (g_m R = g_b)",
    "c_out": "MIM at the output node: the follower's noise is kT over the load and this",
    "fol_density": "follower current density",
    "fol_gain": "follower voltage gain",
    "fol_bias_density": "follower bias source density",
    "i_bias": "bias network besides i_ref",
}


class Corner:
    """A point at one corner: the kit's device figures and the corner's passives."""

    def __init__(self, data, point, name, measured=None):
        self.p = point
        self.name = name
        entry = data["corners"][name]
        self.temp = entry["temp"]
        self.kt = K * kelvin(self.temp)
        res, cap = RES[entry["res"]], CAP[entry["cap"]]
        self.c_f = point.c_f * cap
        self.c_sh1, self.c_sh2, self.filt_c = point.c_sh1 * cap, point.c_sh2 * cap, point.filt_c * cap
        self.c_out = point.c_out * cap
        self.r_f, self.filt_r, self.corr_rs = point.r_f * res, point.filt_r * res, point.corr_rs * res

        def fig(key, density):
            return devices.at(data, name, key, density)

        self.inp = fig(point.in_key, point.in_i / point.in_w)
        self.gm_in = self.inp["gm_s_per_um"] * point.in_w
        self.c_gate = self.inp["cgg_f_per_um"] * point.in_w
        if measured:
            # the input device's g_m and gate capacitance from a simulation's operating point (enc_check)
            self.gm_in, self.c_gate = measured["gm_in"], measured["c_gate"]
        self.c_in = point.c_det + self.c_f + point.c_par + self.c_gate
        self.casc = fig(point.casc_key, point.casc_density)
        self.load = fig(point.load_key, point.load_density)
        self.corr = fig(point.corr_key, point.corr_density)
        self.amp = fig(point.amp_key, point.amp_density)
        self.fol = fig(point.fol_key, point.fol_density)
        self.fol_bias = fig(point.fol_bias_key, point.fol_bias_density)
        self.g_b = point.g_b()
        # charge gain at the output at this corner: G_b and the follower fixed, C_f moves
        self.gain_out = point.g_a * self.g_b * point.fol_gain / (E * self.c_f)

    def flicker_v(self, fig, width):
        """Input-referred 1/f density of a device, V^2/Hz, on FREQ."""
        return fig["kf_v2_um2"] / (width * fig["l_um"] * FREQ ** fig["af"])


def _weighted_series(c_in, s_v, tau):
    """ENC^2 of a series density s_v (array on FREQ) through the CR-RC, integrated on the grid."""
    x = 2.0 * math.pi * FREQ * tau
    h = x ** 2 / (1.0 + x ** 2) ** 2
    return (E / Q) ** 2 * c_in ** 2 * np.trapezoid(s_v * h, FREQ)


# --- the terms: each returns ENC^2 in e^2 -------------------------------------------------------

def input_thermal(c):
    """Input device channel noise, 4 k T gamma / g_m, gamma from the kit."""
    return series_white(c.c_in, 4.0 * c.kt * c.inp["gamma"] / c.gm_in, c.p.tau)


def input_flicker(c):
    """Input device 1/f noise, kf / (W L f^af), the kit's coefficient."""
    p = c.p
    return series_flicker(c.c_in, c.inp["kf_v2_um2"] / (p.in_w * c.inp["l_um"]), c.inp["af"], p.tau)


def cascode(c):
    """Cascode channel noise: reaches the output through the input device's r_o and the
    cascode source node's capacitance C_x (input drain junction and cascode gate)."""
    p = c.p
    w_c = p.in_i / p.casc_density
    gm_c = c.casc["gm_s_per_um"] * w_c
    s_ic = 4.0 * c.kt * c.casc["gamma"] * gm_c + gm_c ** 2 * c.flicker_v(c.casc, w_c)
    c_x = c.inp["cdb_f_per_um"] * p.in_w + c.casc["cgg_f_per_um"] * w_c
    r_o1 = 1.0 / (c.inp["gds_s_per_um"] * p.in_w)
    wx = (2.0 * math.pi * FREQ * c_x / gm_c) ** 2
    share = ((1.0 / (gm_c * r_o1)) ** 2 + wx) / (1.0 + wx)
    return _weighted_series(c.c_in, s_ic * share / c.gm_in ** 2, p.tau)


def _load_widths(c):
    p = c.p
    w_load = p.in_i / p.load_density
    n = p.in_i / p.i_ref
    return w_load, n


def load_own(c):
    """The load device's own channel and 1/f noise current, referred to the input by g_m."""
    w_load, _ = _load_widths(c)
    gm_l = c.load["gm_s_per_um"] * w_load
    s_i = 4.0 * c.kt * c.load["gamma"] * gm_l + gm_l ** 2 * c.flicker_v(c.load, w_load)
    return _weighted_series(c.c_in, s_i / c.gm_in ** 2, c.p.tau)


def load_reference(c, filtered=None):
    """The mirror reference's noise current times N^2, and the gate filter's resistor, through
    the filter when there is one (DR-8). filtered=None takes the point's choice."""
    p = c.p
    filtered = p.filtered if filtered is None else filtered
    w_load, n = _load_widths(c)
    w_ref = w_load / n
    gm_r = c.load["gm_s_per_um"] * w_ref
    s_ref = 4.0 * c.kt * c.load["gamma"] * gm_r + gm_r ** 2 * c.flicker_v(c.load, w_ref)
    s_i = n ** 2 * s_ref
    if filtered:
        wrc = (2.0 * math.pi * FREQ * c.filt_r * c.filt_c) ** 2
        gm_l = c.load["gm_s_per_um"] * w_load
        s_i = (s_i + gm_l ** 2 * 4.0 * c.kt * c.filt_r) / (1.0 + wrc)
    return _weighted_series(c.c_in, s_i / c.gm_in ** 2, p.tau)


def load_reference_unfiltered(c):
    return load_reference(c, filtered=False)


def load_reference_filtered(c):
    return load_reference(c, filtered=True)


def feedback(c):
    """The DC feedback resistance, 4 k T / R_f, at the input."""
    return parallel_white(4.0 * c.kt / c.r_f, c.p.tau)


def leakage(c):
    """The detector's 50 nA as shot noise, 2 q I."""
    return parallel_white(2.0 * Q * c.p.i_leak, c.p.tau)


def correction(c):
    """The rebalance correction source: a device degenerated by R_s, carrying the leakage."""
    p = c.p
    gm = c.corr["gm_id_per_v"] * p.i_leak
    s_i = 4.0 * c.kt / c.corr_rs + 4.0 * c.kt * c.corr["gamma"] * gm / (1.0 + gm * c.corr_rs) ** 2
    return parallel_white(s_i, p.tau)


def shaper_r1(c):
    """kT/C of the CR's resistor: k T / (2 C1) at the RC's output, referred through g_a / C_f."""
    per_volt = E * c.c_f / (Q * c.p.g_a)
    return c.kt / (2.0 * c.c_sh1) * per_volt ** 2


def shaper_r2(c):
    """kT/C of the RC's resistor: k T / C2 at its output, after the gain g_b."""
    per_volt = E * c.c_f / (Q * c.p.g_a * c.g_b)
    return c.kt / c.c_sh2 * per_volt ** 2


def shaper_amp(c):
    """The gain stage between CR and RC: its input noise, through the RC only."""
    p = c.p
    w_a = p.amp_i / p.amp_density
    gm_a = c.amp["gm_s_per_um"] * w_a
    s_e = p.amp_excess * (4.0 * c.kt * c.amp["gamma"] / gm_a + c.flicker_v(c.amp, w_a))
    x = 2.0 * math.pi * FREQ * p.tau
    v2 = np.trapezoid(s_e / (1.0 + x ** 2), FREQ)
    per_volt = E * c.c_f / (Q * p.g_a)
    return v2 * per_volt ** 2


def follower(c):
    """The output follower and its bias source, unshaped, against the output load and the output
    node's own MIM (DR-11): k T / C (gamma_f + gamma_b g_mb / g_mf) at the output, over the charge gain."""
    p = c.p
    gm_f = c.fol["gm_id_per_v"] * p.fol_i
    gm_b = c.fol_bias["gm_id_per_v"] * p.fol_i
    v2 = c.kt / (p.c_load + c.c_out) * (c.fol["gamma"] + c.fol_bias["gamma"] * gm_b / gm_f)
    return v2 / (c.gain_out * Q) ** 2


TERMS = [
    ("input device, thermal", input_thermal),
    ("input device, 1/f", input_flicker),
    ("cascode", cascode),
    ("load device", load_own),
    ("load mirror reference x N^2", load_reference),
    ("feedback resistance", feedback),
    ("detector leakage 50 nA", leakage),
    ("rebalance correction source", correction),
    ("shaper CR resistor (kT/C)", shaper_r1),
    ("shaper RC resistor (kT/C)", shaper_r2),
    ("shaper gain stage", shaper_amp),
    ("output follower, unshaped", follower),
]


def terms(data, point, corner, measured=None):
    """[(name, ENC^2 in e^2)] at one corner, in TERMS order. measured: {"gm_in": S, "c_gate": F} of the
    input device from an operating point, in place of the kit's figures at its density."""
    c = Corner(data, point, corner, measured)
    return [(name, fn(c)) for name, fn in TERMS]


def total(data, point, corner):
    return math.sqrt(sum(value for _, value in terms(data, point, corner)))


def fault(point):
    """The DR-12 fault: the input device at a tenth of its width, same current."""
    return replace(point, in_w=point.in_w / 10.0)
