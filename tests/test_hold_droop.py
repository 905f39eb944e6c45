"""Tests of analysis/hold_droop.py, the post of the bench `hold_droop`.

The logs are written here in the form the deck's ngspice run gives: other text, csa_ref_v,
droop_tstop_ms, droop_end_ms and eight `droop_window K US V` lines. Residues are given in mV
over a 0.9 V reference.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.hold_droop import GROWTH_FLOOR_MV, main, measure, read_log  # noqa: E402
from tests.posts import refused_by, run_post  # noqa: E402

REF = 0.9
LENGTHS = [10, 10, 10, 10, 50, 50, 50, 50]
SETTLED = [6.0, 6.2, 6.25, 6.26, 5.9, 5.9, 5.9, 5.9]


def log(residues_mv=SETTLED, lengths=LENGTHS, end="320.35", extra="", ref=f"{REF}"):
    head = ("\nNote: No compatibility mode selected!\n\nCircuit: fuku_channel hold_droop\n"
            "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
            f"csa_ref_v = {ref}\ndroop_tstop_ms = 320.35\ndroop_end_ms = {end}\n")
    rows = "".join(f"droop_window {k} {us} {REF + r * 1e-3:.9f}\n"
                   for k, (us, r) in enumerate(zip(lengths, residues_mv), 1))
    return head + rows + extra + "ngspice-45 done\n"


def figures(text):
    return dict(measure(*read_log(text)))


def run(tmp_path, capsys, text):
    return run_post(main, tmp_path, capsys, text)


def refused(code, out, err):
    return refused_by("hold_droop", code, out, err)


def test_settled_windows():
    f = figures(log())
    assert f["window_csa_mv"] == pytest.approx(6.26, abs=1e-6)
    assert f["worst_window"] == 4
    # 10 us group: |6.26 - 6.25| / max(|6.2 - 6.0|, 0.1) = 0.05; the 50 us group does not move
    assert f["window_growth"] == pytest.approx(0.05, abs=1e-6)


def test_just_past_30_mv():
    f = figures(log([29.0, 29.5, 30.01, 30.2, 20, 20, 20, 20]))
    assert f["window_csa_mv"] == pytest.approx(30.2, abs=1e-6) and f["window_csa_mv"] > 30


def test_just_inside_30_mv():
    f = figures(log([29.0, 29.5, 29.9, 29.99, 20, 20, 20, 20]))
    assert f["window_csa_mv"] == pytest.approx(29.99, abs=1e-6) and f["window_csa_mv"] < 30


@pytest.mark.parametrize("residues,worst", [
    ([1, 2, 3, 4, 25, 5, 5, 5], 5),
    ([25, 2, 3, 4, 1, 5, 5, 5], 1),
    ([1, 2, 3, 4, 5, 5, 5, -25], 8),
])
def test_worst_window_in_either_group_and_sign(residues, worst):
    f = figures(log(residues))
    assert f["worst_window"] == worst and f["window_csa_mv"] == pytest.approx(25, abs=1e-6)


def test_worst_window_tie_keeps_the_earlier():
    assert figures(log([3, 2, 1, 3, 1, 1, 1, 1]))["worst_window"] == 1


def test_a_growing_loop_reads_over_one():
    # DR-18: the residue grows 1.28 times a window, alternating
    r = [4.0 * (-1.28) ** k for k in range(4)]
    f = figures(log(r + [1, 1, 1, 1]))
    assert f["window_growth"] == pytest.approx(1.28 ** 2, rel=1e-6) and f["window_growth"] > 1


def test_growth_picks_the_greater_group_in_both_orders():
    low = [0, 1.0, 1.5, 1.6]        # 0.1 / 1.0
    high = [0, 1.0, 1.5, 2.0]       # 0.5 / 1.0
    assert figures(log(low + high))["window_growth"] == pytest.approx(0.5, abs=1e-6)
    assert figures(log(high + low))["window_growth"] == pytest.approx(0.5, abs=1e-6)


def test_growth_floor_for_a_residue_that_no_longer_moves():
    # first change 1 uV, last 2 uV: without the floor this would read 2
    f = figures(log([5.0, 5.001, 5.001, 5.003, 5, 5, 5, 5]))
    assert f["window_growth"] == pytest.approx(0.002 / GROWTH_FLOOR_MV, rel=1e-3)


def test_main_prints_three_figures(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, log())
    assert code == 0, err
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["window_csa_mv", "worst_window", "window_growth"]


@pytest.mark.parametrize("text", [
    log(end="120.5"),                                        # stopped by its bound of points
    log(residues_mv=SETTLED[:7], lengths=LENGTHS[:7]),       # a window missing
    log(lengths=[10, 10, 10, 50, 10, 50, 50, 50]),           # a window of the wrong length
    log(extra="droop_window 3 10 0.9\n"),                    # a window twice
    log(extra="droop_window 9 50 0.9\n"),                    # a ninth window
    log(ref="nan"),                                          # garbled reference
    log(ref="0.9V"),
    log().replace("csa_ref_v = 0.9\n", ""),                  # no reference
    log().replace("droop_end_ms = 320.35\n", ""),            # no end time
    log(extra="droop_window 2.5 10 0.9\n"),                  # a window that is no whole number
    log(extra="droop_window 4 10\n"),                        # a short line
    "",                                                      # empty log
])
def test_refused(tmp_path, capsys, text):
    assert refused(*run(tmp_path, capsys, text))


def test_missing_log(tmp_path, capsys):
    code = main(["--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert refused(code, out, err)
