"""Tests of analysis/inl.py, the INL fit of the row `inl` (limit 1.0 %).

Seven charges, 0 to 300 fC in 50 fC steps, x = q / 50 fC = 0 .. 6.
For the least-squares line through them: mean x = 3, Sxx = 28, and the hat
value h(i, j) = 1/7 + (xi - 3)(xj - 3)/28. A point raised by d leaves a
residual d(1 - h(k, k)) at that point: 6d/7 at 150 fC, 5d/7 at 50 and
250 fC, 15d/28 at 0 and 300 fC. h(50 fC, 250 fC) = 0, so raising both of
those leaves 5/7 of each.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.inl import inl_pct  # noqa: E402

Q = [0.0, 50.0, 100.0, 150.0, 200.0, 250.0, 300.0]
BASE = 0.5          # V
GAIN = 1.0e-3       # V/fC
LIMIT = 1.0         # %, the row `inl`


def line(gain=GAIN, base=BASE, charges=Q):
    return [base + gain * q for q in charges]


def raised(at_fc, by_v, peaks=None):
    out = list(line() if peaks is None else peaks)
    out[Q.index(at_fc)] += by_v
    return out


# --- the fit -------------------------------------------------------------

def test_straight_line_reads_zero():
    assert inl_pct(Q, line(), BASE) == pytest.approx(0.0, abs=1e-9)
    assert inl_pct(Q, line(gain=1.5e-3, base=0.45), 0.45) == pytest.approx(0.0, abs=1e-9)


def test_known_bow():
    # signal = 1.5 mV/fC * q + b * x^2, b = -0.5 mV (compression).
    # x^2 against its line 6x - 5 leaves (x - 1)(x - 5): 5, 0, -3, -4, -3, 0, 5.
    # Largest distance 5|b| = 2.5 mV. Full scale 0.45 V + 36 b = 0.432 V.
    # INL = 2.5 / 432 * 100 = 0.5787 %.
    b = -0.5e-3
    peaks = [BASE + 1.5e-3 * q + b * (q / 50.0) ** 2 for q in Q]
    assert inl_pct(Q, peaks, BASE) == pytest.approx(2.5 / 432 * 100, rel=1e-9)


def test_order_of_points_does_not_matter():
    peaks = raised(150.0, 3.5e-3)
    order = [6, 0, 3, 5, 1, 4, 2]
    got = inl_pct([Q[i] for i in order], [peaks[i] for i in order], BASE)
    assert got == pytest.approx(inl_pct(Q, peaks, BASE), rel=1e-12)


# --- case 4 of "Cases from a second review of the plan": the divisor is (peak - baseline) at 300 fC ---------

def test_case4_just_past_limit_fails():
    # 0.5 V baseline, 1.0 mV/fC: full-scale signal 0.3 V.
    # Raise 150 fC by 3.675 mV: distance 6/7 * 3.675 = 3.15 mV = 1.05 % of 0.3 V.
    # Divided by the output at 300 fC with the baseline (0.8 V), the same
    # data read 3.15 / 800 * 100 = 0.394 %, under the limit: the old sentence
    # passed this channel.
    got = inl_pct(Q, raised(150.0, 3.675e-3), BASE)
    assert got == pytest.approx(1.05, rel=1e-9)
    assert got > LIMIT


def test_case4_just_under_limit_passes():
    # Raise 150 fC by 3.325 mV: distance 2.85 mV = 0.95 % of 0.3 V.
    got = inl_pct(Q, raised(150.0, 3.325e-3), BASE)
    assert got == pytest.approx(0.95, rel=1e-9)
    assert got < LIMIT


def test_case4_issue_figures():
    # The issue's figures: a 6 mV distance is 2.0 % of 0.3 V (the old
    # divisor, 0.8 V, gave 0.75 %). Raise 150 fC by 7 mV: 6/7 * 7 = 6 mV.
    assert inl_pct(Q, raised(150.0, 7.0e-3), BASE) == pytest.approx(2.0, rel=1e-9)


def test_baseline_shift_does_not_change_inl():
    peaks = raised(150.0, 3.675e-3)
    moved = [p + 0.2 for p in peaks]
    assert inl_pct(Q, moved, BASE + 0.2) == pytest.approx(1.05, rel=1e-9)


# --- the deviation at either end, and the greater of two -------------------

def test_deviation_at_0_fc():
    # Raise 0 fC by 6 mV: 15/28 * 6 = 3.2143 mV over 0.3 V = 1.0714 %.
    got = inl_pct(Q, raised(0.0, 6.0e-3), BASE)
    assert got == pytest.approx(15 / 28 * 6 / 300 * 100, rel=1e-9)
    assert got > LIMIT


def test_deviation_at_300_fc():
    # Raise 300 fC by 6 mV: 3.2143 mV over a full scale of 0.306 V = 1.0504 %.
    got = inl_pct(Q, raised(300.0, 6.0e-3), BASE)
    assert got == pytest.approx(15 / 28 * 6 / 306 * 100, rel=1e-9)
    assert got > LIMIT


@pytest.mark.parametrize("low_mv, high_mv", [(4.41, 2.0), (2.0, 4.41)])
def test_picks_the_greater_in_both_orders(low_mv, high_mv):
    # 50 fC and 250 fC do not interact (h = 0): each keeps 5/7 of its rise.
    # The greater, 4.41 mV, leaves 3.15 mV = 1.05 %; the smaller 0.476 %.
    peaks = raised(250.0, high_mv * 1e-3, raised(50.0, low_mv * 1e-3))
    got = inl_pct(Q, peaks, BASE)
    assert got == pytest.approx(5 / 7 * 4.41 / 300 * 100, rel=1e-9)
    assert got > LIMIT


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_sign_of_deviation(sign):
    got = inl_pct(Q, raised(150.0, sign * 3.675e-3), BASE)
    assert got == pytest.approx(1.05, rel=1e-9)


# --- bad input fails --------------------------------------------------------

def test_fewer_than_seven_points_fail():
    q6 = [0.0, 60.0, 120.0, 180.0, 240.0, 300.0]
    with pytest.raises(ValueError):
        inl_pct(q6, line(charges=q6), BASE)


def test_missing_300_fc_fails():
    q = [0.0, 45.0, 90.0, 135.0, 180.0, 225.0, 270.0]
    with pytest.raises(ValueError):
        inl_pct(q, line(charges=q), BASE)


def test_300_fc_must_be_within_1e_9():
    q = Q[:-1] + [300.0 + 1e-12]
    assert inl_pct(q, line(charges=q), BASE) == pytest.approx(0.0, abs=1e-9)
    q = Q[:-1] + [300.0 - 1e-6]
    with pytest.raises(ValueError):
        inl_pct(q, line(charges=q), BASE)


def test_charges_must_start_at_0_fc():
    q = [10.0] + Q[1:]
    with pytest.raises(ValueError):
        inl_pct(q, line(charges=q), BASE)


def test_charge_past_300_fc_fails():
    q = Q + [350.0]
    with pytest.raises(ValueError):
        inl_pct(q, line(charges=q), BASE)


@pytest.mark.parametrize("where", ["peak", "charge", "baseline"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_not_finite_fails(where, bad):
    q, v, b = list(Q), line(), BASE
    if where == "peak":
        v[3] = bad
    elif where == "charge":
        q[3] = bad
    else:
        b = bad
    with pytest.raises(ValueError):
        inl_pct(q, v, b)


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        inl_pct(Q, line()[:-1], BASE)
    with pytest.raises(ValueError):
        inl_pct(Q[:-1], line(), BASE)


def test_repeated_charge_fails():
    q = [0.0, 50.0, 50.0, 150.0, 200.0, 250.0, 300.0]
    with pytest.raises(ValueError):
        inl_pct(q, line(charges=q), BASE)


@pytest.mark.parametrize("top_v", [BASE, BASE - 0.1])
def test_no_positive_full_scale_fails(top_v):
    v = line()
    v[-1] = top_v
    with pytest.raises(ValueError):
        inl_pct(Q, v, BASE)


# --- the command line -------------------------------------------------------

def run_cli(tmp_path, text):
    f = tmp_path / "points.txt"
    f.write_text(text)
    return subprocess.run(
        [sys.executable, "-m", "analysis.inl", str(f)],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )


def good_text(peaks=None):
    peaks = raised(150.0, 3.675e-3) if peaks is None else peaks
    rows = "\n".join(f"{q:g} {v:.9f}" for q, v in zip(Q, peaks))
    return f"# test points\nbaseline_v = {BASE}\n\n{rows}\n"


def test_cli_prints_figure(tmp_path):
    r = run_cli(tmp_path, good_text())
    assert r.returncode == 0, r.stderr
    name, eq, value = r.stdout.split()
    assert (name, eq) == ("inl_pct", "=")
    assert float(value) == pytest.approx(1.05, rel=1e-5)


@pytest.mark.parametrize("text", [
    good_text() + "150 0.65 extra\n",           # three fields
    good_text() + "garbled\n",                  # one word
    good_text() + "200 0.7x\n",                 # not a number
    good_text().replace("baseline_v = 0.5", "baseline_v = half"),
    good_text().replace("baseline_v = 0.5\n", ""),   # no baseline
    good_text() + "baseline_v = 0.5\n",         # a second baseline
    good_text().replace("\n300 ", "\n250.5 "),  # no 300 fC point
    good_text().replace("\n150 0.653675000", "\n150 nan"),
    "",                                         # empty file
])
def test_cli_bad_file_fails(tmp_path, text):
    r = run_cli(tmp_path, text)
    assert r.returncode != 0
    assert "inl_pct" not in r.stdout


def test_cli_missing_file_fails(tmp_path):
    r = subprocess.run(
        [sys.executable, "-m", "analysis.inl", str(tmp_path / "none.txt")],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert r.returncode != 0
    assert "inl_pct" not in r.stdout
