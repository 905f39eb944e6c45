"""Tests of the step-1 model's weighting, the paper's equations and the optimum's picks
(design/model/enc.py, paper.py, optimum.py, model.py).

Second calculation of each CR-RC weighting factor: scipy's quad of the density through
|H(j 2 pi f)|^2 = x^2 / (1 + x^2)^2, x = 2 pi f tau, within 1 %.
"""
import math
import sys
from pathlib import Path

import pytest
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "model"))

import enc  # noqa: E402
import model  # noqa: E402
import optimum  # noqa: E402
import paper  # noqa: E402

TAU = 50e-9


def test_white_weight_against_quad():
    numeric = enc.by_quad(lambda f: 1.0, TAU)
    assert numeric == pytest.approx(enc.w_white(TAU), rel=0.01)


def test_parallel_weight_against_quad():
    numeric = enc.by_quad(lambda f: (2 * math.pi * f) ** -2, TAU)
    assert numeric == pytest.approx(enc.w_parallel(TAU), rel=0.01, abs=0)


@pytest.mark.parametrize("af", [1.0, 0.85, 1.15])
def test_flicker_weight_against_quad(af):
    numeric = enc.by_quad(lambda f: f ** -af, TAU)
    assert numeric == pytest.approx(enc.w_flicker(af, TAU), rel=0.01)


def test_flicker_weight_is_half_at_one():
    assert enc.w_flicker(1.0, TAU) == 0.5
    assert enc.w_flicker(1.0, 1e-6) == 0.5


def test_weights_not_swapped():
    """e^2/8 against e/2: the white weight scales as 1/tau, the parallel one as tau."""
    assert enc.w_white(2 * TAU) == pytest.approx(enc.w_white(TAU) / 2)
    assert enc.w_parallel(2 * TAU) == pytest.approx(enc.w_parallel(TAU) * 2, rel=1e-12, abs=0)


def test_flicker_exponent_outside_fails():
    with pytest.raises(ValueError):
        enc.w_flicker(3.0, TAU)
    with pytest.raises(ValueError):
        enc.w_flicker(0.0, TAU)


def test_textbook_white_series():
    """ENC^2 = (e^2 / 8) C^2 S / tau / q^2 by hand: C 10.5 pF, S = 4 k 300 K 1.4 / 2 mS = 1.1596e-17 V^2/Hz.
    (7.389056 / 8) 1.1025e-22 1.1597e-17 / 5e-8 / 2.566970e-38 = 9.2013e5 e^2, 959.2 e."""
    s = 4 * enc.K * 300.0 * 1.4 / 2e-3
    assert math.sqrt(enc.series_white(10.5e-12, s, TAU)) == pytest.approx(959.2, rel=1e-3)


def test_textbook_parallel():
    """2 q 50 nA = 1.6022e-26 A^2/Hz: (7.389056 / 8) 1.6022e-26 5e-8 / 2.566970e-38 = 2.8825e4 e^2, 169.8 e."""
    assert math.sqrt(enc.parallel_white(2 * enc.Q * 50e-9, TAU)) == pytest.approx(169.8, rel=1e-3)


# --- the paper's equations ----------------------------------------------------------------------

FUTURE = paper.densities(0.115, 7.0, 30e-6, 100e3)


def test_eq3_is_the_minimum_of_eq2():
    """Second calculation: the N that minimises eq. (2) numerically is eq3_exact's. Eq. (3) as it
    stands in the project's copy of the paper lacks 1/(2 tau) on its denominator's series terms, and lands 0.9 % higher here."""
    args = dict(c_dt=600e-12, c_f=10e-12, c_b=19e-12, tau=20e-9)
    found = optimize.minimize_scalar(lambda n: paper.eq2(n, **args, **FUTURE), bounds=(0.5, 50), method="bounded",
                                     options={"xatol": 1e-6})
    assert paper.eq3_exact(**args, **FUTURE) == pytest.approx(found.x, rel=1e-4)
    assert paper.eq3(**args, **FUTURE) / found.x == pytest.approx(1.009, abs=0.001)


def test_eq3_as_written_misses_with_large_series_terms():
    """With a large C_f eq. (3) as it stands leaves the minimum by far; eq3_exact does not."""
    args = dict(c_dt=600e-12, c_f=100e-12, c_b=19e-12, tau=20e-9)
    found = optimize.minimize_scalar(lambda n: paper.eq2(n, **args, **FUTURE), bounds=(0.1, 50), method="bounded",
                                     options={"xatol": 1e-7})
    assert paper.eq3_exact(**args, **FUTURE) == pytest.approx(found.x, rel=1e-4)
    assert abs(paper.eq3(**args, **FUTURE) / found.x - 1) > 0.05


def test_eq3_independent_of_leakage():
    args = dict(c_dt=600e-12, c_f=10e-12, c_b=19e-12, tau=20e-9)
    leaky = paper.densities(0.115, 7.0, 30e-6, 100e3, i_d=1e-6)
    found = optimize.minimize_scalar(lambda n: paper.eq2(n, **args, **leaky), bounds=(0.5, 50), method="bounded",
                                     options={"xatol": 1e-6})
    assert paper.eq3_exact(**args, **leaky) == pytest.approx(found.x, rel=1e-4)


def test_paper_examples_near_the_paper():
    """The printed example lands within 10 % of each of the paper's figures (values in doc/model.md)."""
    for what, value, theirs, _ in paper.examples():
        assert abs(value - theirs) / theirs < 0.10, what


def test_eq2_one_preamplifier_by_hand():
    """Realised preamplifier by hand: e_BB'^2 = 4 k 300 370 = 6.1297e-18, e_T^2 = 7.2026e-20 V^2/Hz;
    series (160.38 pF)^2 e_BB'^2 ... over 2 tau; the result is 17.1 ke (the paper: 17 ke)."""
    d = paper.densities(0.115, 370.0, 30e-6, 100e3)
    assert d["e_bb2"] == pytest.approx(6.1297e-18, rel=1e-3, abs=0)
    assert paper.eq2(1, 150e-12, 10e-12, 0.38e-12, 20e-9, **d) == pytest.approx(17108, rel=1e-3)


# --- picks and limits ---------------------------------------------------------------------------

def test_worst_both_orders():
    assert optimum.worst([700.0, 900.0]) == (1, 900.0)
    assert optimum.worst([900.0, 700.0]) == (0, 900.0)


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(ValueError):
        optimum.worst([])
    with pytest.raises(ValueError):
        optimum.worst([1.0, float("nan")])


def test_pick_width_both_orders():
    widths = [100.0, 200.0]
    assert optimum.pick_width(widths, {"tt": [800.0, 700.0], "ss": [900.0, 850.0]}) == 1
    assert optimum.pick_width(widths, {"tt": [700.0, 800.0], "ss": [850.0, 900.0]}) == 0


def test_pick_width_takes_the_worst_corner():
    """tt alone would pick the first width; ss is worse there, so the second wins."""
    widths = [100.0, 200.0]
    assert optimum.pick_width(widths, {"tt": [600.0, 700.0], "ss": [950.0, 900.0]}) == 1
    assert optimum.pick_width(widths, {"ss": [950.0, 900.0], "tt": [600.0, 700.0]}) == 1


def test_pick_width_mismatched_fails():
    with pytest.raises(ValueError):
        optimum.pick_width([100.0, 200.0], {"tt": [1.0]})
    with pytest.raises(ValueError):
        optimum.pick_width([], {})


def test_least_current_both_orders():
    assert optimum.least_current([300e-6, 350e-6], [790.0, 760.0], 800.0) == 0
    assert optimum.least_current([350e-6, 300e-6], [760.0, 790.0], 800.0) == 1
    assert optimum.least_current([300e-6, 350e-6], [810.0, 760.0], 800.0) == 1


def test_least_current_just_inside_and_past():
    assert optimum.least_current([300e-6], [800.0], 800.0) == 0
    assert optimum.least_current([300e-6], [800.01], 800.0) is None


def test_least_current_garbled_fails():
    with pytest.raises(ValueError):
        optimum.least_current([300e-6], [float("nan")], 800.0)
    with pytest.raises(ValueError):
        optimum.least_current([300e-6, 1e-6], [700.0], 800.0)


def test_limit_just_inside_and_past():
    limit = model.enc_limit()
    assert limit == 1200.0
    assert model.within(1199.9, limit) == "within"
    assert model.within(1200.0, limit) == "within"
    assert model.within(1200.1, limit) == "past"


def test_within_garbled_fails():
    with pytest.raises(ValueError):
        model.within(float("nan"), 1200.0)


def test_limit_file_without_the_row_fails(tmp_path):
    bad = tmp_path / "limits.toml"
    bad.write_text('kind = "analog"\n[[spec]]\nname = "gain"\nmax = 2.0\nunit = "mV/fC"\n')
    with pytest.raises(ValueError):
        model.enc_limit(bad)
    bad.write_text('[[spec]]\nname = "enc"\nunit = "e"\n')
    with pytest.raises(ValueError):
        model.enc_limit(bad)


def test_n_opt_is_the_minimum():
    """eq. (3) in MOS form against a numeric minimum of the split ENC."""
    a, b, d, c0 = 4.0e27, 2.0e4, 3.0e5, 2.0e-12
    for c_dt in (10e-12, 40e-12):
        found = optimize.minimize_scalar(lambda n: optimum.enc_split(n, c_dt, a, b, d, c0), bounds=(0.05, 100),
                                         method="bounded", options={"xatol": 1e-7})
        assert optimum.n_opt(c_dt, a, b, c0) == pytest.approx(found.x, rel=1e-3)


def test_quad_against_a_hand_integral():
    """by_quad itself: the integral of |H|^2 / (2 pi f)^2 is tau/8 by hand (the integral of 1/(1+x^2)^2 is pi/4);
    at tau 1 s that is 0.125, and an |H|^2 off by a factor 2 would give 0.25."""
    assert enc.by_quad(lambda f: (2 * math.pi * f) ** -2, 1.0, lo=1e-8, hi=1e8) == pytest.approx(0.125, rel=1e-4)
