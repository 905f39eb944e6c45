"""Tests of analysis/second.py: the pulse bench's gain, rise and trim code at tt against hand
calculations from step-2 sizing. Inputs are written here, in the forms signoff and sizing write."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.second import (SecondError, compare, hand_gain, hand_rise, main, read_code,  # noqa: E402
                             read_values)

PRED = {"c_f_pf": 0.8, "csa_deficit": 0.9, "gain_c1_c2": 3.75, "shaper_peak": 0.4,
        "rise_bw_ns": 3.0, "rise_slew_ns": 4.0, "code": 1}
GAIN = (1 / 0.8) * 0.9 * 3.75 * 0.4       # 1.6875 mV/fC
RISE = 5.0                                 # ns: hypot(3, 4)
CODES = {("pulse", "tt"): 1, ("linearity", "tt"): 1, ("pulse", "ss"): 3, ("linearity", "ss"): 3}


def values_csv(gain=GAIN, rise=RISE, extra=""):
    return ("row,where,value,unit,netlist\n"
            f"gain,tt,{gain},mV/fC,schematic\ngain,ss,1.2,mV/fC,schematic\n"
            f"rise,tt,{rise},ns,schematic\nrise,tt,99,ns,extracted\n" + extra)


def agree(gain=GAIN, rise=RISE, codes=CODES, pred=PRED):
    return compare(read_values(values_csv(gain, rise)), {"tt": pred, "ss": {"code": 3}}, codes)[1]


def test_hand_figures():
    assert hand_gain(PRED)[0] == pytest.approx(GAIN)
    assert hand_rise(PRED)[0] == pytest.approx(RISE)
    assert agree() == 3


@pytest.mark.parametrize("factor, ok", [(1.299, True), (1.301, False), (0.701, True), (0.699, False),
                                        (2.0, False), (0.5, False)])
def test_gain_just_past_30_pct(factor, ok):
    assert agree(gain=GAIN * factor) == (3 if ok else 2)


@pytest.mark.parametrize("factor, ok", [(1.299, True), (1.301, False), (0.701, True), (0.699, False),
                                        (2.0, False), (0.5, False)])
def test_rise_just_past_30_pct(factor, ok):
    assert agree(rise=RISE * factor) == (3 if ok else 2)


def test_rise_is_the_root_sum_of_squares_not_the_larger():
    assert hand_rise(dict(PRED, rise_bw_ns=4.0, rise_slew_ns=3.0))[0] == pytest.approx(5.0)   # both orders
    assert hand_rise(dict(PRED, rise_slew_ns=0.0))[0] == pytest.approx(3.0)   # no slew: the band


@pytest.mark.parametrize("codes", [
    {**CODES, ("pulse", "tt"): 2},                   # the pulse bench chose another code
    {**CODES, ("linearity", "tt"): 0},               # the linearity bench did
    {k: 2 for k in CODES},                           # both agree with each other, not with sizing
])
def test_code_disagrees(codes):
    assert agree(codes=codes) == 2


def test_codes_at_ss_gate_nothing():
    assert agree(codes={**CODES, ("pulse", "ss"): 0}) == 3


@pytest.mark.parametrize("text, says", [
    ("", "no header"),
    ("row,where,value\n", "no header"),
    (values_csv(extra="gain,tt,1.5,mV/fC,schematic\n"), "twice"),
    (values_csv(extra="rise,ff,1.5\n"), "3 fields"),
    (values_csv(gain="abc"), "not a number"),
    (values_csv(gain="nan"), "not finite"),
])
def test_garbled_values(text, says):
    with pytest.raises(SecondError, match=says):
        read_values(text)


def test_missing_row_fails():
    with pytest.raises(SecondError, match="no rise"):
        compare(read_values("row,where,value,unit,netlist\ngain,tt,1.6,mV/fC,schematic\n"), {"tt": PRED}, CODES)


@pytest.mark.parametrize("text, says", [
    ("no code here\n", "0 trim_code lines"),
    ("trim_code = 1\ntrim_code = 2\n", "2 trim_code lines"),
    ("trim_code = 1.5\n", "not a code"),
    ("trim_code = 4\n", "not a code"),
    ("trim_code = -1\n", "not a code"),
    ("trim_code = x\n", "not a number"),
])
def test_garbled_code(text, says):
    with pytest.raises(SecondError, match=says):
        read_code(text, "run.log")


def test_a_missing_prediction_fails():
    with pytest.raises(SecondError, match="shaper_peak"):
        hand_gain({k: v for k, v in PRED.items() if k != "shaper_peak"})
    with pytest.raises(SecondError, match="not a code"):
        agree(pred=dict(PRED, code=None))


def tree(tmp_path, logs=("pulse/tt", "linearity/tt"), values=None):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(values_csv() if values is None else values)
    for sub in logs:
        (spec / sub).mkdir(parents=True)
        (spec / sub / "run.log").write_text("Doing analysis\ntrim_code = 1\n")
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"predicted": {"tt": PRED}}))
    return ["--spec", str(spec), "--sizes", str(sizes)]


def test_main_agrees(tmp_path, capsys):
    assert main(tree(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "second: 3 of 3 agree"


def test_main_disagrees(tmp_path, capsys):
    assert main(tree(tmp_path, values=values_csv(gain=2 * GAIN))) == 1
    assert "DOES NOT AGREE" in capsys.readouterr().out


@pytest.mark.parametrize("logs", [("pulse/tt",), ("linearity/tt",), ()])
def test_main_fails_without_a_run_log(tmp_path, capsys, logs):
    assert main(tree(tmp_path, logs=logs)) == 1
    assert "no run log" in capsys.readouterr().err


def test_main_fails_without_values(tmp_path, capsys):
    args = tree(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().err
