"""Gola, Pessina, Rancoita, Terzi, "Monolithic read-out electronics for the silicon calorimeters
at SSC/LHC colliders", section 5 (splitting the stack): eq. (2) and eq. (3) as written, with
the paper's bipolar terms. For comparison only: the channel's model is the MOS form in channel.py.

eq. (2): ENC = e/(2q) sqrt(N) { [(C_DT/N + C_f + C_B)^2 e_T^2 + (C_DT/N + C_f)^2 e_BB'^2] / (2 tau)
                               + (tau/2) (i_D^2 / N + i_B^2 + i_f^2) }^(1/2)
eq. (3): N_opt = { (1/(2 tau)) (e_T^2 + e_BB'^2) C_DT^2
                   / [ (C_f + C_B)^2 e_T^2 + C_f^2 e_BB'^2 + (tau/2)(i_B^2 + i_f^2) ] }^(1/2)
with e_T^2 = 4kT 0.5/g_m, e_BB'^2 = 4kT R_BB', i_D^2 = 2q I_D, i_B^2 = 2q I_B, i_f^2 = 4kT/R_f.
"""
import math

from enc import E, K, Q


def densities(gm, r_bb, i_b, r_f, i_d=0.0, temp_k=300.0):
    """The paper's noise densities (one-sided, per Hz)."""
    kt4 = 4.0 * K * temp_k
    return {"e_t2": kt4 * 0.5 / gm, "e_bb2": kt4 * r_bb, "i_d2": 2.0 * Q * i_d, "i_b2": 2.0 * Q * i_b,
            "i_f2": kt4 / r_f}


def eq2(n, c_dt, c_f, c_b, tau, e_t2, e_bb2, i_d2, i_b2, i_f2):
    """ENC in electrons rms, eq. (2) as written."""
    series = ((c_dt / n + c_f + c_b) ** 2 * e_t2 + (c_dt / n + c_f) ** 2 * e_bb2) / (2.0 * tau)
    parallel = tau / 2.0 * (i_d2 / n + i_b2 + i_f2)
    return E / (2.0 * Q) * math.sqrt(n) * math.sqrt(series + parallel)


def eq3(c_dt, c_f, c_b, tau, e_t2, e_bb2, i_b2, i_f2, i_d2=0.0):
    """N_opt, eq. (3) as written (independent of I_D).

    As it stands in the project's copy of the paper, the denominator's series terms lack the 1/(2 tau) of eq. (2): they are in F^2 V^2/Hz
    where the parallel term is in C^2/s. eq3_exact puts it back; that one is the minimum of eq. (2)."""
    top = (e_t2 + e_bb2) * c_dt ** 2 / (2.0 * tau)
    bottom = (c_f + c_b) ** 2 * e_t2 + c_f ** 2 * e_bb2 + tau / 2.0 * (i_b2 + i_f2)
    return math.sqrt(top / bottom)


def eq3_exact(c_dt, c_f, c_b, tau, e_t2, e_bb2, i_b2, i_f2, i_d2=0.0):
    """N where d ENC^2 / d N of eq. (2) is zero: eq. (3) with 1/(2 tau) on the series terms below."""
    top = (e_t2 + e_bb2) * c_dt ** 2 / (2.0 * tau)
    bottom = ((c_f + c_b) ** 2 * e_t2 + c_f ** 2 * e_bb2) / (2.0 * tau) + tau / 2.0 * (i_b2 + i_f2)
    return math.sqrt(top / bottom)


# The paper's figures and the values this example takes. "stated" values are the paper's own
# (section 4: C_f 10 pF, 150 pF input; section 5: tau 20 ns, g_m 115 mA/V at 3 mA, R_BB' 370 and
# 7 Ohm, C_B 19 pF, I_B 30 uA, R_f 100 kOhm for the new version). "assumed" values it does not state.
STATED = {"c_f": 10e-12, "tau": 20e-9, "gm": 0.115, "c_det": 150e-12, "c_stack": 600e-12,
          "r_bb_realised": 370.0, "r_bb_future": 7.0, "c_b_future": 19e-12, "i_b": 30e-6, "r_f": 100e3}
ASSUMED = {
    "temp_k": (300.0, "temperature 300 K: the paper states none"),
    "c_b_realised": (19e-12 / 50, "C_B of the realised preamplifier 0.38 pF: the new version's 19 pF over the "
                                  "50 times larger input device (section 5); the paper states none"),
    "i_b_realised": (30e-6, "I_B of the realised preamplifier 30 uA: 3 mA standing current (section 5) over h_FE "
                            "about 100 (section 3), equal to the new version's stated 30 uA"),
    "r_f_realised": (100e3, "R_f of the realised preamplifier 100 kOhm: the new version's; the paper states none"),
    "i_d": (0.0, "detector leakage 0: the measurements of fig. 7 use capacitors; the paper states none"),
    "gm_future": (0.115, "g_m of the new version 115 mA/V, the realised one's at 3 mA: the paper states none"),
}


def examples():
    """Rows: what, the model's figure, the paper's figure, unit."""
    a = {key: value for key, (value, _) in ASSUMED.items()}
    s = STATED
    realised = densities(s["gm"], s["r_bb_realised"], a["i_b_realised"], a["r_f_realised"], a["i_d"], a["temp_k"])
    future = densities(a["gm_future"], s["r_bb_future"], s["i_b"], s["r_f"], a["i_d"], a["temp_k"])
    rows = []
    rows.append(("realised preamplifier, 150 pF, 20 ns, R_BB' 370 Ohm: ENC",
                 eq2(1, s["c_det"], s["c_f"], a["c_b_realised"], s["tau"], **realised), 17e3, "e"))
    rows.append(("new version, R_BB' 7 Ohm, 150 pF: ENC",
                 eq2(1, s["c_det"], s["c_f"], s["c_b_future"], s["tau"], **future), 4e3, "e"))
    nopt = eq3(s["c_stack"], s["c_f"], s["c_b_future"], s["tau"], **future)
    rows.append(("600 pF stack, new version: N_opt, eq. (3) as written", nopt, 4.0, ""))
    exact = eq3_exact(s["c_stack"], s["c_f"], s["c_b_future"], s["tau"], **future)
    rows.append(("600 pF stack, new version: N_opt, the minimum of eq. (2)", exact, 4.0, ""))
    rows.append(("600 pF stack split in 4, new version: ENC", eq2(4, s["c_stack"], s["c_f"], s["c_b_future"],
                                                               s["tau"], **future), 8e3, "e"))
    rows.append(("600 pF stack split in 4, realised preamplifier: ENC",
                 eq2(4, s["c_stack"], s["c_f"], a["c_b_realised"], s["tau"], **realised), 32e3, "e"))
    return rows
