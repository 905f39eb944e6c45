"""Hand predictions of sizing (step 2): pure functions, each with a test in tests/test_sizing.py.

Nothing here runs a tool. Units are SI unless a name says otherwise.
"""
import math

import numpy as np
from scipy import signal

E = math.e


class PredictError(ValueError):
    pass


def _finite(*values):
    for v in values:
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise PredictError(f"{v!r} is not a number")


# --- limits -----------------------------------------------------------------------------------

def margin(value, lo=None, hi=None):
    """(ok, margin) of a value against a limit pair. The margin is the distance to the nearer
    limit, positive inside. A value on the limit is inside; just past it is over."""
    _finite(value)
    if lo is None and hi is None:
        raise PredictError("no limit")
    gaps = []
    if lo is not None:
        _finite(lo)
        gaps.append(value - lo)
    if hi is not None:
        _finite(hi)
        gaps.append(hi - value)
    m = min(gaps)
    return m >= 0, m


# --- the trim code ----------------------------------------------------------------------------

def nearest_code(peaks_ns, target_ns=50.0):
    """The trim code whose peak is nearest target_ns; on a tie the lower code.

    peaks_ns: {code: peak time}. A missing or non-numeric peak is an error, never skipped."""
    if not peaks_ns:
        raise PredictError("no trim codes")
    best = None
    for code in sorted(peaks_ns):
        t = peaks_ns[code]
        _finite(t)
        if best is None or abs(t - target_ns) < abs(peaks_ns[best] - target_ns):
            best = code
    return best


def trim_factor(code, r0_units, x_units, y_units):
    """A trimmed resistor's value at a code over its value at code 0 (the largest).

    The fixed branch R0 (r0_units) is in parallel with trim[0]'s branch (x_units) when bit 0 of
    the code is set and with trim[1]'s (y_units) when bit 1 is: the conductances add."""
    if not 0 <= code <= 3 or min(r0_units, x_units, y_units) <= 0:
        raise PredictError(f"code {code} of a trim of {r0_units}, {x_units}, {y_units} units")
    g = 1.0 + (r0_units / x_units if code & 1 else 0.0) + (r0_units / y_units if code >> 1 else 0.0)
    return 1.0 / g


# --- the pulse: CSA, band-pass shaper, its amplifier ------------------------------------------

def csa_closed_loop(w_u, w_f):
    """Numerator and denominator (in s) of the CSA's closed-loop step shaping: a loop of
    integrator gain w_u (rad/s) and a second pole w_f, 1 / (1 + s/w_u + s^2/(w_u w_f))."""
    _finite(w_u, w_f)
    if w_u <= 0 or w_f <= 0:
        raise PredictError("poles must be positive")
    return [1.0], [1.0 / (w_u * w_f), 1.0 / w_u, 1.0]


def chain(tau1, tau2, w_u, w_f, w_s):
    """Transfer from a unit charge step at the CSA output (a step of 1 V, the CSA ideal) to the
    channel output, normalised to the band-pass gain: s tau2 / ((1 + s tau1)(1 + s tau2)) x the
    CSA's closed loop x the shaper amplifier's closed loop, a pole at w_s (rad/s)."""
    _finite(tau1, tau2, w_s)
    num_c, den_c = csa_closed_loop(w_u, w_f)
    num = np.polymul(num_c, [tau2, 0.0])
    den = np.polymul(den_c, np.polymul([tau1, 1.0], [tau2, 1.0]))
    den = np.polymul(den, [1.0 / w_s, 1.0])
    return num, den


def crrc_peak(tau1, tau2):
    """Peak time and peak value of the step response of s tau2 / ((1 + s tau1)(1 + s tau2)),
    the CR-RC (CR tau1, RC tau2; equal taus peak at tau with 1/e): closed forms."""
    _finite(tau1, tau2)
    if tau1 <= 0 or tau2 <= 0:
        raise PredictError("taus must be positive")
    if abs(tau1 - tau2) < 1e-9 * tau1:
        return tau1, 1.0 / E
    t = tau1 * tau2 * math.log(tau1 / tau2) / (tau1 - tau2)
    v = tau2 / (tau1 - tau2) * (math.exp(-t / tau1) - math.exp(-t / tau2))
    return t, v


def crrc3(tau1, tau2, tau3):
    """The step response of s tau2 / ((1 + s tau1)(1 + s tau2)(1 + s tau3)) as residues:
    [(A_i, tau_i)] with h(t) = sum A_i exp(-t / tau_i). Equal taus are split by 1e-6 of a tau,
    which moves the peak by far less than a picosecond."""
    _finite(tau1, tau2, tau3)
    taus = [tau1, tau2 * (1 + 1e-6), tau3 * (1 - 1e-6)]
    if min(taus) <= 0:
        raise PredictError("taus must be positive")
    out = []
    scale = tau2 / (taus[0] * taus[1] * taus[2])
    for i, ti in enumerate(taus):
        # residue of scale / prod(s + 1/t_j) at s = -1/ti
        prod = 1.0
        for j, tj in enumerate(taus):
            if j != i:
                prod *= (1.0 / tj - 1.0 / ti)
        out.append((scale / prod, ti))
    return out


def _h(res, t, k=0):
    """k-th time derivative of sum A exp(-t/tau)."""
    return sum(a * (-1.0 / tau) ** k * math.exp(-t / tau) for a, tau in res)


def peak3(tau1, tau2, tau3):
    """Peak time and value of the 3-pole band-pass step response, by bisection on h'(t) = 0
    between 0.001 and 10 times the longest tau (h' > 0 before the peak, < 0 after)."""
    res = crrc3(tau1, tau2, tau3)
    lo, hi = 1e-3 * max(tau1, tau2, tau3), 10.0 * max(tau1, tau2, tau3)
    if not (_h(res, lo, 1) > 0 > _h(res, hi, 1)):
        raise PredictError("no single peak")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if _h(res, mid, 1) > 0:
            lo = mid
        else:
            hi = mid
    t = 0.5 * (lo + hi)
    return t, _h(res, t), _h(res, t, 2), _h(res, t, 3)


def peak_hand(tau1, tau2, w_u, w_f, w_s):
    """The hand prediction of the peak time and value.

    The band-pass with the shaper amplifier's closed-loop pole 1/w_s is a 3-pole response; its
    peak is found from its residues (peak3). The CSA's closed loop, 1 + s/w_u + s^2/(w_u w_f),
    is short against the taus: to second order it shifts the response by its mean 1/w_u and
    spreads it by its variance 1/w_u^2 - 2/(w_u w_f). So the peak moves by
    mean + var h3 / (-2 h2) and falls by var |h2| / 2, h2 and h3 the 3-pole response's second and
    third derivatives at its peak."""
    _finite(w_u, w_f, w_s)
    t0, v0, h2, h3 = peak3(tau1, tau2, 1.0 / w_s)
    mean = 1.0 / w_u
    var = 1.0 / w_u ** 2 - 2.0 / (w_u * w_f)
    return t0 + mean + 0.5 * var * h3 / (-h2), v0 + 0.5 * var * h2


def peak_numeric(tau1, tau2, w_u, w_f, w_s, points=20001):
    """The second calculation: the step response of the whole chain by scipy.signal, its
    maximum found on a fixed grid of `points` over 8 taus and refined by a parabola."""
    num, den = chain(tau1, tau2, w_u, w_f, w_s)
    t = np.linspace(0.0, 8.0 * max(tau1, tau2), points)
    _, y = signal.step((num, den), T=t)
    i = int(np.argmax(y))
    if i == 0 or i == len(t) - 1:
        raise PredictError("the step response has no inner maximum")
    y0, y1, y2 = y[i - 1], y[i], y[i + 1]
    d = y0 - 2 * y1 + y2
    off = 0.5 * (y0 - y2) / d if d != 0 else 0.0
    dt = t[1] - t[0]
    return t[i] + off * dt, y1 - 0.25 * (y0 - y2) * off


def rise_10_90(w_u, w_f, points=20001):
    """10-90 % rise of the CSA's closed-loop step (bandwidth only), s, by scipy.signal."""
    num, den = csa_closed_loop(w_u, w_f)
    t = np.linspace(0.0, 40.0 / w_u, points)
    _, y = signal.step((num, den), T=t)
    final = y[-1]
    if not (0.98 < final < 1.02):
        raise PredictError(f"the CSA step settles at {final:.3f}, not 1")
    # the first crossing of 90 %: up to there the response rises, so interpolation is safe
    k = int(np.argmax(y >= 0.9)) + 1
    t10 = np.interp(0.1, y[:k], t[:k])
    t90 = np.interp(0.9, y[:k], t[:k])
    return t90 - t10


def charge_kept(c_in, c_f, a0):
    """The share of a charge that a CSA of open-loop gain a0 puts on Cf: the rest stays on the
    input capacitance c_in, 1 / (1 + c_in / (a0 c_f))."""
    _finite(c_in, c_f, a0)
    if c_f <= 0 or a0 <= 0:
        raise PredictError("Cf and the gain must be positive")
    return 1.0 / (1.0 + c_in / (a0 * c_f))


def damping(w_u, w_f):
    """Damping of the CSA's closed loop: zeta = sqrt(w_f / w_u) / 2."""
    _finite(w_u, w_f)
    return 0.5 * math.sqrt(w_f / w_u)


def slew_time(charge, c_f, r_load, i_avail, rise):
    """Whether the follower can sink what a down-going step of `charge` needs within `rise`: the
    feedback capacitor's charge over the rise, and the band-pass input resistor's current at the
    full step. Returns (needed current A, available A, slew-limited 10-90 time s or 0)."""
    _finite(charge, c_f, r_load, i_avail, rise)
    step = charge / c_f
    need = 0.8 * charge / rise + step / r_load
    if need <= i_avail:
        return need, i_avail, 0.0
    return need, i_avail, 0.8 * charge / max(i_avail - step / r_load, 1e-12)


# --- headroom, hold, loop ---------------------------------------------------------------------

def headroom(baseline, shift, step, floor):
    """CSA output swinging down: its baseline, less the leakage shift before rebalance, less the
    300 fC step, against its floor. Returns (lowest level, margin)."""
    _finite(baseline, shift, step, floor)
    low = baseline - shift - step
    return low, low - floor


def droop(i_leak, t_hold, c_hold):
    """Hold-node droop over t_hold, V: I t / C."""
    _finite(i_leak, t_hold, c_hold)
    if c_hold <= 0:
        raise PredictError("no hold capacitance")
    return i_leak * t_hold / c_hold


def crossover(g_e, c_hold, r_s, r_t):
    """The rebalance loop's crossover, rad/s: the error amplifier's g_e on the hold capacitor,
    the degenerated source's 1/r_s, and the CSA's DC gain r_t from input current to output."""
    _finite(g_e, c_hold, r_s, r_t)
    return g_e * r_t / (c_hold * r_s)


def t_network(r_a, r_b, r_c):
    """The CSA's T-network DC feedback (r_a from the output to node m, r_b from m to the input,
    r_c from m to ground): (transresistance r_t, noise resistance r_n, output level over the
    input's)."""
    _finite(r_a, r_b, r_c)
    r_t = r_a + r_b + r_a * r_b / r_c
    r_n = r_b + r_a * r_c / (r_a + r_c)
    return r_t, r_n, 1.0 + r_a / r_c


def area_total(areas, allowance):
    """Sum of the parts' areas and the total with a routing allowance (a fraction)."""
    s = 0.0
    for name, a in areas.items():
        _finite(a)
        if a <= 0:
            raise PredictError(f"{name}: area {a}")
        s += a
    return s, s * (1.0 + allowance)


def weights(tau1, tau2, tau3, freq):
    """Equivalent CR-RC shaping times of the 3-pole band-pass, s: (tau_series, tau_parallel).

    A CR-RC of tau has a white series weight (the integral of |H|^2 over f, over the peak
    squared) of e^2 / (8 tau), and a parallel one (of |H / (j w)|^2) of e^2 tau / 8. The
    band-pass's own weights, integrated on `freq` (Hz), give the tau of the CR-RC with the same
    weight: that tau is what the step-1 model's terms take."""
    _finite(tau1, tau2, tau3)
    w = 2.0 * math.pi * np.asarray(freq, dtype=float)
    s = 1j * w
    h = s * tau2 / ((1 + s * tau1) * (1 + s * tau2) * (1 + s * tau3))
    peak = peak3(tau1, tau2, tau3)[1]
    ws = float(np.trapezoid(np.abs(h) ** 2, freq)) / peak ** 2
    wp = float(np.trapezoid(np.abs(h / (1j * w)) ** 2, freq)) / peak ** 2
    return E ** 2 / (8.0 * ws), 8.0 * wp / E ** 2


def agree(a, b, pct):
    """Whether two predictions of one figure agree within pct percent of the second."""
    _finite(a, b, pct)
    if b == 0:
        raise PredictError("the reference is zero")
    return abs(a - b) <= pct / 100.0 * abs(b) * (1.0 + 1e-9)
