"""Tests of analysis/linearity.py, the post of the bench `linearity`.

The logs are written here in the form the deck's ngspice run gives: other text, one
`lin_baseline_v = X`, and `lin_point Q V` lines. Known answer (as in the INL tests): 0.5 V
baseline, 1.0 mV/fC, the 150 fC point raised by 3.675 mV: INL 6/7 * 3.675 mV / 300 mV = 1.05 %,
signal at 300 fC 300 mV.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.linearity import main, read_log  # noqa: E402
from tests.posts import refused_by, run_post  # noqa: E402

Q = [0, 50, 100, 150, 200, 250, 300]
BASE = 0.5


def point(q, raise_v=0.0):
    return f"lin_point {q} {BASE + 1e-3 * q + raise_v:.9f}\n"


def log(charges=Q, base=f"lin_baseline_v = {BASE}\n", extra=""):
    head = ("\nNote: No compatibility mode selected!\n\nCircuit: fuku_channel linearity\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "No. of Data Rows : 1612\n")
    points = "".join(point(q, 3.675e-3 if q == 150 else 0.0) for q in charges)
    return head + base + points + extra + "ngspice-45 done\n"


def run(tmp_path, capsys, text):
    return run_post(main, tmp_path, capsys, text)


def refused(code, out, err):
    return refused_by("linearity", code, out, err)


def test_read_log_collects_only_ours():
    charges, peaks, base = read_log(log())
    assert charges == Q and base == BASE
    assert peaks[3] == pytest.approx(0.653675)


def test_main_known_answer(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, log())
    assert code == 0, err
    rows = [line.split(" = ") for line in out.splitlines()]
    assert [name for name, _ in rows] == ["inl_pct", "lin_signal_300_mv"]
    assert float(rows[0][1]) == pytest.approx(1.05, rel=1e-5)
    assert float(rows[1][1]) == pytest.approx(300.0, rel=1e-6)


def test_order_of_points_does_not_matter(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, log(charges=[300, 0, 150, 50, 250, 100, 200]))
    assert code == 0 and "lin_signal_300_mv = 300\n" in out


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(log())
    r = subprocess.run([sys.executable, "-m", "analysis.linearity"], cwd=ROOT,
                       capture_output=True, text=True, check=False,
                       env={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert r.stdout == "inl_pct = 1.05\nlin_signal_300_mv = 300\n"


@pytest.mark.parametrize("text, says", [
    (log(extra=f"lin_baseline_v = {BASE}\n"), "a second lin_baseline_v"),
    (log(base=""), "no lin_baseline_v"),
    (log(base="lin_baseline_v = half\n"), "not a number"),
    (log(base="lin_baseline_v = nan\n"), "not finite"),
    (log(extra=point(150)), "charge 150 fC again"),
    (log(extra="lin_point 150.0 0.65\n"), "charge 150 fC again"),
    (log(charges=[0, 60, 120, 180, 240, 300]), "6 lin_point lines"),
    (log(extra="lin_point 175 0.675 0.1\n"), "cannot read"),
    (log(extra="lin_point 175\n"), "cannot read"),
    (log(extra="lin_point 175 0.67x\n"), "not a number"),
    (log(extra="lin_point 175 nan\n"), "not finite"),
    (log(extra="lin_point nan 0.6\n"), "not finite"),
    (log(extra="lin_point 175 inf\n"), "not finite"),
    (log(extra="lin_pointt 175 0.675\n"), "cannot read"),
])
def test_garbled_log_fails(text, says):
    with pytest.raises(ValueError, match=says):
        read_log(text)


@pytest.mark.parametrize("text", [
    log(charges=[0, 50, 100, 150, 200, 250, 275]),           # no 300 fC: inl_pct refuses
    log(base="lin_baseline_v = 0.9\n"),                     # no positive signal at 300 fC
    log(extra="lin_point 175 0.67x\n"),
    "",
])
def test_main_refuses(tmp_path, capsys, text):
    assert refused(*run(tmp_path, capsys, text))


def test_main_refuses_a_missing_file(tmp_path, capsys):
    code, out, err = main(["--dir", str(tmp_path)]), *capsys.readouterr()
    assert refused(code, out, err) and "cannot read" in err


def test_main_refuses_no_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = main([]), *capsys.readouterr()
    assert refused(code, out, err) and "no --dir and no SIGNOFF_DIR" in err
