"""ENC of the channel: the CR-RC weighting and one function for each noise term.

Shaper: one CR and one RC of equal tau, H(s) = s tau / (1 + s tau)^2 (Gola et al., eq. (1)).
A charge Q at the input makes a step Q / Cf at the CSA output and a peak Q / (e Cf) at the
shaper's output (e = exp(1)). With one-sided densities (per Hz):
- series white S_v [V^2/Hz] on C_in:  ENC^2 = (e/q)^2 C_in^2 S_v W_white,   W_white = 1 / (8 tau)
- series 1/f S_v = A / f^af:          ENC^2 = (e/q)^2 C_in^2 A W_flicker,   W_flicker = 1/2 at af = 1
- parallel white S_i [A^2/Hz]:        ENC^2 = (e/q)^2 S_i W_parallel,       W_parallel = tau / 8
These are Gola et al.'s eq. (2) with N = 1: (e / 2q)^2 (C^2 e^2 / (2 tau) + tau i^2 / 2).
tests/test_enc.py checks each factor by numerical integration of the density through |H|^2.
ENC^2 in electrons^2; ENC in electrons rms.
"""
import math

Q = 1.602176634e-19          # C
K = 1.380649e-23             # J/K
E = math.e


def kelvin(celsius):
    return celsius + 273.15


def w_white(tau):
    """Weight of a series white density: integral over f of |H(j 2 pi f)|^2 = 1 / (8 tau)."""
    return 1.0 / (8.0 * tau)


def w_parallel(tau):
    """Weight of a parallel white density: integral of |H|^2 / (2 pi f)^2 = tau / 8."""
    return tau / 8.0


def w_flicker(af, tau):
    """Weight of a series density A / f^af: integral of f^-af |H|^2 df.

    With x = 2 pi f tau and s = 3 - af: (2 pi tau)^(af - 1) (1/2)(1 - s/2) pi / sin(pi s / 2),
    which is 1/2 at af = 1 (no tau). Valid for 0 < af < 3."""
    if not 0.0 < af < 3.0:
        raise ValueError(f"1/f exponent af = {af} outside (0, 3)")
    s = 3.0 - af
    if abs(s - 2.0) < 1e-9:
        shape = 0.5
    else:
        shape = 0.5 * (1.0 - s / 2.0) * math.pi / math.sin(math.pi * s / 2.0)
    return (2.0 * math.pi * tau) ** (af - 1.0) * shape


def series_white(c_in, s_v, tau):
    """ENC^2 (e^2) of a white series voltage density s_v [V^2/Hz] acting on c_in [F]."""
    return (E / Q) ** 2 * c_in ** 2 * s_v * w_white(tau)


def series_flicker(c_in, a, af, tau):
    """ENC^2 (e^2) of a series density a / f^af [V^2/Hz] acting on c_in [F]."""
    return (E / Q) ** 2 * c_in ** 2 * a * w_flicker(af, tau)


def parallel_white(s_i, tau):
    """ENC^2 (e^2) of a white current density s_i [A^2/Hz] at the CSA input."""
    return (E / Q) ** 2 * s_i * w_parallel(tau)


def electrons(enc2):
    return math.sqrt(enc2)


# --- the second calculation of the weights: scipy's quad, independent of the closed forms -------

def h2(f, tau):
    """|H(j 2 pi f)|^2 of the CR-RC."""
    x = 2.0 * math.pi * f * tau
    return x * x / (1.0 + x * x) ** 2


def by_quad(density, tau, lo=1e-2, hi=1e14):
    """Integral over f of density(f) |H|^2 from lo to hi, by scipy's quad on u = ln f."""
    from scipy import integrate
    value, _ = integrate.quad(lambda u: density(math.exp(u)) * h2(math.exp(u), tau) * math.exp(u),
                              math.log(lo), math.log(hi), limit=400)
    return value
