"""Tests of design/model/enc_point.py, the second simulation of the ENC model (issue 9).

The comparison on saved figure sets (tests/cases/enc_point/, written by make_cases.py from tt.txt,
a real run's saved set): the model just inside and just past 10 % of the run, in both signs, at
each of the two points; a missing and a garbled figure fail. One test runs the deck at tt.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "model"))

import enc  # noqa: E402
import enc_point  # noqa: E402
import kit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "enc_point"
DRIVER = ROOT / "design" / "model" / "enc_point.py"


def driver(*args):
    done = subprocess.run([sys.executable, str(DRIVER), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def figures_of(out):
    return {m[1]: float(m[2]) for m in re.finditer(rf"^(\w+) = ({kit.NUMBER})$", out, re.M)}


# --- the hand calculation ----------------------------------------------------------------------

def test_white_part_by_hand():
    """ENC of the white part alone at the point of tt.txt, by the textbook formula.

    tt.txt (python3 design/model/enc_point.py at tt, 27 C): gm = 3.7426515 mS,
    cgg_ac = 0.21312435 pF, so C_in = 10 pF + 0.21312435 pF = 10.21312435 pF;
    gamma = 1.604671821 (devices.json, nfet_01v8_lvt_l0p35 at 2.0 uA/um); tau = 50 ns;
    T = 300.15 K.
      4 k T          = 4 x 1.380649e-23 x 300.15     = 1.657607e-20 J
      4 k T gamma/gm = 1.657607e-20 x 1.604672 / 3.7426515e-3 = 7.107035e-18 V^2/Hz
      e^2 / 8        = 7.389056 / 8                   = 0.9236320
      ENC^2 = (e^2 / 8) C_in^2 (4 k T gamma / gm) / tau / q^2
            = 0.9236320 x (10.21312435e-12)^2 x 7.107035e-18 / 50e-9 / (1.602176634e-19)^2
            = 5.33475e5 e^2,   ENC = 730.39 e rms.
    enc.series_white gives the same within 0.1 %.
    """
    fig = enc_point.read((CASES / "tt.txt").read_text())
    gm, c_in, gamma, tau, t = fig["gm"], 10e-12 + fig["cgg_ac"], fig["gamma"], 50e-9, 300.15
    assert fig["temp_c"] == 27
    assert (gm, fig["cgg_ac"], gamma) == (3.7426515e-3, 2.1312435305e-13, 1.604671821)
    four_kt = 4 * 1.380649e-23 * t
    assert four_kt == pytest.approx(1.657607e-20, rel=1e-6)
    s_v = four_kt * gamma / gm
    assert s_v == pytest.approx(7.107035e-18, rel=1e-6)
    hand2 = 0.9236320 * c_in ** 2 * s_v / tau / 1.602176634e-19 ** 2
    assert hand2 == pytest.approx(5.33475e5, rel=1e-5)
    assert math.sqrt(hand2) == pytest.approx(730.39, abs=0.01)
    assert enc.series_white(c_in, s_v, tau) == pytest.approx(hand2, rel=1e-3)


# --- the comparison on saved sets --------------------------------------------------------------

@pytest.mark.parametrize("case, code, pct", [
    ("short_in_plus", 0, 9.95), ("short_past_plus", 1, 10.05),
    ("short_in_minus", 0, -9.95), ("short_past_minus", 1, -10.05),
    ("long_in_plus", 0, 9.95), ("long_past_plus", 1, 10.05),
    ("long_in_minus", 0, -9.95), ("long_past_minus", 1, -10.05),
])
def test_limit_in_both_signs(case, code, pct):
    rc, out = driver("--figures", CASES / f"{case}.txt")
    assert rc == code, out
    fig = figures_of(out)
    point, other = ("model_dev_pct", "model_dev_long_pct") if case.startswith("short") else \
        ("model_dev_long_pct", "model_dev_pct")
    assert fig[point] == pytest.approx(pct, abs=1e-4)
    assert abs(fig[other]) < 5.0          # the other point is tt.txt's own, well inside
    assert ("PASS" in out) == (code == 0)


def test_saved_run_passes():
    rc, out = driver("--figures", CASES / "tt.txt")
    assert rc == 0, out
    fig = figures_of(out)
    for name in ("model_enc_e", "sim_enc_e", "model_dev_pct", "model_enc_white_e", "model_enc_flicker_e",
                 "model_enc_long_e", "sim_enc_long_e", "model_dev_long_pct"):
        assert name in fig, name


@pytest.mark.parametrize("case, message", [("missing_gm", "missing: gm"), ("garbled_gm", "garbled: 'gm = ")])
def test_bad_figure_files_fail(case, message):
    rc, out = driver("--figures", CASES / f"{case}.txt")
    assert rc == 2, out
    assert message in out
    assert "PASS" not in out and "model_dev_pct" not in out


@pytest.mark.parametrize("name", sorted(enc_point.REQUIRED))
def test_each_figure_missing_or_garbled_fails(name, tmp_path):
    text = (CASES / "tt.txt").read_text()
    assert re.search(rf"^{name} = ", text, re.M), name
    gone = tmp_path / "gone.txt"
    gone.write_text(re.sub(rf"^{name} = .*\n", "", text, flags=re.M))
    rc, out = driver("--figures", gone)
    assert rc == 2 and f"missing: {name}" in out, out
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(re.sub(rf"^{name} = .*$", f"{name} = 1.2.3", text, flags=re.M))
    rc, out = driver("--figures", garbled)
    assert rc == 2 and "garbled" in out, out


@pytest.mark.parametrize("edit, message", [
    (("gm = ", "gm = -"), "gm = -"),                                  # a negative gm
    (("sim_enc_e = ", "sim_enc_e = 1"), "is not onoise_total_v / gain_v_e"),   # not the run's ratio
])
def test_inconsistent_figures_fail(edit, message, tmp_path):
    text = (CASES / "tt.txt").read_text().replace(*edit, 1)
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    rc, out = driver("--figures", bad)
    assert rc == 2 and message in out, out


def test_figure_twice_and_no_file_fail(tmp_path):
    text = (CASES / "tt.txt").read_text()
    twice = tmp_path / "twice.txt"
    twice.write_text(text + "gm = 3e-3\n")
    rc, out = driver("--figures", twice)
    assert rc == 2 and "gm printed twice" in out, out
    rc, out = driver("--figures", tmp_path / "none.txt")
    assert rc == 2 and "no figure file" in out, out


def test_unknown_corner_fails():
    rc, out = driver("--corner", "nokit")
    assert rc == 2 and "no corner nokit" in out, out


# --- the deck at tt ----------------------------------------------------------------------------

def test_deck_at_tt():
    """The real run at tt (about 1 s): within 10 % at both points, and the bench's own checks."""
    rc, out = driver()
    assert rc == 0, out
    saved = enc_point.read((ROOT / "build" / "model" / "enc_point" / "tt" / "figures.txt").read_text())
    fig = figures_of(out)
    assert saved["id"] == pytest.approx(200e-6, rel=1e-4)                   # the set current
    # the ac gate capacitance is the op's intrinsic cgg plus its overlaps
    assert saved["cgg_ac"] == pytest.approx(saved["cgg_op"] + saved["cgso"] + saved["cgdo"], rel=2e-3)
    assert saved["cin_ac"] == pytest.approx(10e-12 + saved["cgg_ac"], rel=1e-4)  # Cdet + the gate
    # the CR-RC peaks tau after the middle of the 1 ns pulse at 100 ns
    assert saved["t_peak_ns"] == pytest.approx(100.5 + 50.0, abs=0.5)
    assert saved["t_peak_long_ns"] == pytest.approx(100.5 + 5000.0, abs=5.0)
    # the transient's gain is the ideal chain's rt gm q / (e C_in) within 1 %, at both points
    assert abs(fig["model_gain_dev_pct"]) < 1.0 and abs(fig["model_gain_dev_long_pct"]) < 1.0
    assert abs(fig["model_dev_pct"]) <= 10.0 and abs(fig["model_dev_long_pct"]) <= 10.0
    # the 1/f noise: under 1 % of ENC^2 at 50 ns, a real part at 5 us
    assert fig["sim_flicker_share_pct"] < 1.0
    assert 20.0 < fig["sim_flicker_share_long_pct"] < 80.0
