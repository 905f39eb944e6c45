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

import analysis.second as second  # noqa: E402
from analysis.second import (SecondError, compare, hand_gain, hand_rise, main, read_code,  # noqa: E402
                             read_values)

PRED = {"c_f_pf": 0.8, "csa_deficit": 0.9, "gain_c1_c2": 3.75, "shaper_peak": 0.4,
        "rise_bw_ns": 3.0, "rise_slew_ns": 4.0, "code": 1, "idd_ua": 400.0}
GAIN = (1 / 0.8) * 0.9 * 3.75 * 0.4       # 1.6875 mV/fC
RISE = 5.0                                 # ns: hypot(3, 4)
CODES = {("pulse", "tt"): 1, ("linearity", "tt"): 1, ("pulse", "ss"): 3, ("linearity", "ss"): 3}


def values_csv(gain=GAIN, rise=RISE, extra="", idd=410.0):
    return ("row,where,value,unit,netlist\n"
            f"gain,tt,{gain},mV/fC,schematic\ngain,ss,1.2,mV/fC,schematic\n"
            f"rise,tt,{rise},ns,schematic\nrise,tt,99,ns,extracted\nidd,tt,{idd},uA,schematic\n" + extra)


TERMS = [["model: input device, thermal", 600.0], ["model: input device, 1/f", 80.0],
         ["model: load device", 300.0], ["model: load mirror reference x N^2", 40.0],
         ["model: shaper CR resistor (kT/C)", 320.0], ["model: shaper RC resistor (kT/C)", 200.0],
         ["model: rebalance correction source", 100.0]]
PARTS = {"csa_in": 610.0, "csa_load": 290.0, "csa_filt_r": 60.0, "shaper_r1": 250.0, "shaper_r1x": 150.0,
         "shaper_r2": 180.0, "rshot": 150.0}


def check_json(terms=TERMS, parts=PARTS, **change):
    d = {"gm_in_s": 5e-3, "c_gate_f": 1.2e-12, "vgs_v": 0.5, "vds_v": 0.12, "gates": 112,
         "model_terms_e": terms, "parts_e": parts}
    d.update(change)
    return json.dumps(d)


def droop_log(measured=0.285, hand=0.2845, extra=""):
    return (f"Doing analysis at TEMP = 27\ndroop_mv = {measured}\nhold_csa_mv = 6.4\nleak_fa = 18.1\n"
            f"c_hold_pf = 2.55\ndroop_hand_mv = {hand}\n" + extra)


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
    (spec / "enc_check" / "tt").mkdir(parents=True)
    (spec / "enc_check" / "tt" / "enc_check.json").write_text(check_json())
    (spec / "hold_droop" / "tt").mkdir(parents=True)
    (spec / "hold_droop" / "tt" / "run.log").write_text(droop_log())
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"predicted": {"tt": PRED},
                                 "blocks": {"csa": {"parts": {"in": {"opts": {"-w": 5, "-l": 0.35, "-nf": 112}}}}}}))
    return ["--spec", str(spec), "--sizes", str(sizes)]


@pytest.fixture
def one_device(monkeypatch):
    """The single-device run stands in with enc_check.json's own sums: main's other paths are tested
    here; single_device itself is tested on ngspice below."""
    seen = []

    def fake(width, l_um, vgs, vds, folder, nf=1):
        seen.append((width, l_um, vgs, vds, nf))
        return 5e-3, 1.2e-12
    monkeypatch.setattr(second, "single_device", fake)
    return seen


def test_main_agrees(tmp_path, capsys, one_device):
    assert main(tree(tmp_path)) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "second: 10 of 10 agree"
    assert one_device == [(560.0, 0.35, 0.5, 0.12, 112)]


def test_main_disagrees(tmp_path, capsys, one_device):
    assert main(tree(tmp_path, values=values_csv(gain=2 * GAIN))) == 1
    assert "DOES NOT AGREE" in capsys.readouterr().out


@pytest.mark.parametrize("logs", [("pulse/tt",), ("linearity/tt",), ()])
def test_main_fails_without_a_run_log(tmp_path, capsys, logs, one_device):
    assert main(tree(tmp_path, logs=logs)) == 1
    assert "no run log" in capsys.readouterr().err


def test_main_fails_without_values(tmp_path, capsys):
    args = tree(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().err


def test_main_fails_without_enc_check(tmp_path, capsys, one_device):
    args = tree(tmp_path)
    (tmp_path / "spec" / "enc_check" / "tt" / "enc_check.json").unlink()
    assert main(args) == 1
    assert "enc_check.json: cannot read" in capsys.readouterr().err


def test_main_fails_without_idd(tmp_path, capsys, one_device):
    args = tree(tmp_path, values=values_csv().replace("idd,tt,410.0,uA,schematic\n", ""))
    assert main(args) == 1
    assert "no idd" in capsys.readouterr().err


@pytest.mark.parametrize("measured, ok", [(439.9, True), (440.1, False), (360.1, True), (359.9, False)])
def test_idd_just_past_10_pct_both_ways(measured, ok):
    assert second.compare_idd(measured, {"tt": PRED})[1] is ok


@pytest.mark.parametrize("factor, ok", [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (0.5, False)])
def test_sums_just_past_5_pct_both_ways(factor, ok):
    check = second.read_check(check_json(), "x")
    lines = second.compare_sums(check, 5e-3 / factor, 1.2e-12 / factor)
    assert [agrees for _, agrees in lines] == [ok, ok]


def test_terms_take_the_three_largest():
    lines = second.compare_terms(second.read_check(check_json(), "x"))
    labels = [line.split(" tt:")[0] for line, _ in lines]
    assert labels == ["second: ENC term input device", "second: ENC term shaper CR resistor",
                      "second: ENC term CSA load"]
    assert all(ok for _, ok in lines)


def test_terms_in_the_other_order():
    """The CR resistor made the largest and the input device the smallest of the three: the order follows."""
    terms = [["model: input device, thermal", 250.0], ["model: shaper CR resistor (kT/C)", 700.0],
             ["model: load device", 300.0]]
    parts = {"csa_in": 240.0, "shaper_r1": 690.0, "csa_load": 310.0}
    lines = second.compare_terms(second.read_check(check_json(terms, parts), "x"))
    assert [line.split(" tt:")[0].split("term ")[1] for line, _ in lines] == ["shaper CR resistor", "CSA load",
                                                                             "input device"]


@pytest.mark.parametrize("sim, ok", [(779.0, True), (781.0, False), (421.0, True), (419.0, False), (300.0, False)])
def test_terms_just_past_30_pct(sim, ok):
    terms = [["model: input device, thermal", 600.0], ["model: shaper CR resistor (kT/C)", 100.0],
             ["model: load device", 50.0]]
    parts = {"csa_in": sim, "shaper_r1": 100.0, "csa_load": 50.0}
    lines = second.compare_terms(second.read_check(check_json(terms, parts), "x"))
    assert lines[0][1] is ok


def test_a_term_with_no_part_among_the_largest_fails():
    terms = TERMS + [["model: rebalance correction source", 900.0]]
    with pytest.raises(SecondError, match="no part of the netlist"):
        second.compare_terms(second.read_check(check_json(terms=terms[:-2] + terms[-1:]), "x"))


def test_an_unknown_term_fails():
    with pytest.raises(SecondError, match="in no group"):
        second.compare_terms(second.read_check(check_json(terms=TERMS + [["model: new", 1.0]]), "x"))


@pytest.mark.parametrize("text, says", [
    ("{", "not JSON"),
    ("[]", "not a table"),
    (check_json(gm_in_s="x"), "gm_in_s"),
    (check_json(terms=[["a"]]), "model_terms_e"),
    (check_json(parts=None), "no parts_e"),
    (check_json(parts={"csa_in": "x"}), "part csa_in"),
])
def test_read_check_refuses(text, says):
    with pytest.raises(SecondError, match=says):
        second.read_check(text, "x")


def test_single_device_scales_with_width(tmp_path):
    """The single-device run on ngspice: twice the width, twice g_m and gate capacitance (within 2 %),
    not the same and not four times."""
    gm1, c1 = second.single_device(50.0, 0.35, 0.5, 0.2, tmp_path / "a", nf=10)
    gm2, c2 = second.single_device(100.0, 0.35, 0.5, 0.2, tmp_path / "b", nf=20)
    assert gm2 / gm1 == pytest.approx(2.0, rel=0.02) and c2 / c1 == pytest.approx(2.0, rel=0.02)
    assert gm1 > 0 and c1 > 0


@pytest.mark.parametrize("measured, ok", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_droop_just_past_25_pct_both_ways(measured, ok):
    assert second.compare_droop(second.read_droop(droop_log(measured, 1.0), "log"))[1] == ok


@pytest.mark.parametrize("measured, hand", [(-0.3, 0.3), (0.3, -0.3), (0.0, 0.3), (0.3, 0.0)])
def test_droop_of_the_other_sign_or_none_disagrees(measured, hand):
    line, ok = second.compare_droop(second.read_droop(droop_log(measured, hand), "log"))
    assert not ok and "sign" in line


def test_droop_both_rising_agrees():
    assert second.compare_droop(second.read_droop(droop_log(-0.2, -0.21), "log"))[1]


@pytest.mark.parametrize("text, says", [
    (droop_log().replace("droop_hand_mv = 0.2845\n", ""), "no droop_hand_mv"),
    (droop_log().replace("leak_fa = 18.1", "leak_fa = nan"), "not finite"),
    (droop_log().replace("c_hold_pf = 2.55", "c_hold_pf = 2.55pF"), "not a number"),
    (droop_log(extra="droop_mv = 0.3\n"), "droop_mv twice"),
    ("", "no droop_mv"),
])
def test_read_droop_refuses(text, says):
    with pytest.raises(SecondError, match=says):
        second.read_droop(text, "log")


def test_main_fails_without_the_droop_run(tmp_path, capsys, one_device):
    args = tree(tmp_path)
    (tmp_path / "spec" / "hold_droop" / "tt" / "run.log").unlink()
    assert main(args) == 1
    assert "hold_droop/tt/run.log: cannot read" in capsys.readouterr().err
