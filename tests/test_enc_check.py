"""Tests of analysis/enc_check.py (DR-3): the devices on the input net, their count, the deviation."""
import json

import pytest

from analysis import enc_check

SPLIT = """* the input device in three pieces of the net, and a fourth finger two levels down
.subckt fuku_channel in out vss
xa d in vss vss nfet4
xb d in__1 vss vss nfet4
xc d in__2 vss vss nfet4
xdeep d in vss outer
xdrain in g vss vss nfet4
xother d inx vss vss nfet4
.ends
.subckt nfet4 d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
.subckt outer d g s
xin d g s inner
.ends
.subckt inner d g s
xm1 d g s s sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
"""

NONE = """* nothing has its gate on the input
.subckt fuku_channel in out vss
xdrain in g vss vss nfet4
.ends
.subckt nfet4 d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
"""


def sizes(nf):
    return json.dumps({"blocks": {"csa": {"parts": {"in": {"opts": {"-nf": nf}}}}}})


def test_a_device_split_into_pieces():
    gates = enc_check.input_gates(SPLIT, 4)
    assert sorted(g.path for g in gates) == ["xa.xm1", "xb.xm1", "xc.xm1", "xdeep.xin.xm1"]


@pytest.mark.parametrize("nf", [3, 5])
def test_count_must_equal_the_fingers_both_ways(nf):
    with pytest.raises(enc_check.CheckError, match=f"4 devices .* {nf} fingers"):
        enc_check.input_gates(SPLIT, nf)


def test_no_device_on_the_net_fails():
    with pytest.raises(enc_check.CheckError, match="no device has its gate on in"):
        enc_check.input_gates(NONE, 112)


def test_a_garbled_netlist_fails():
    with pytest.raises(enc_check.CheckError, match="netlist"):
        enc_check.input_gates(SPLIT.replace(".ends\n", "", 1), 4)


def test_finger_count():
    assert enc_check.finger_count(sizes(112)) == 112
    for bad in (sizes(0), sizes(11.5), sizes("112"), sizes(True), "{", json.dumps({"blocks": {}})):
        with pytest.raises(enc_check.CheckError, match="sizes.json"):
            enc_check.finger_count(bad)


def test_instance_names():
    gates = enc_check.input_gates(SPLIT, 4)
    names = sorted(enc_check.instance(g) for g in gates)
    assert names[0] == "m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("model, measured, pct", [(130.0, 100.0, 30.0), (70.0, 100.0, 30.0),
                                                  (100.0, 130.0, 23.0769), (130.0001, 100.0, 30.0001)])
def test_deviation_both_orders(model, measured, pct):
    assert enc_check.deviation_pct(model, measured) == pytest.approx(pct, rel=1e-5)


@pytest.mark.parametrize("model, measured", [(0.0, 100.0), (100.0, 0.0), (-5.0, 100.0), (float("nan"), 100.0)])
def test_deviation_refuses(model, measured):
    with pytest.raises(enc_check.CheckError):
        enc_check.deviation_pct(model, measured)


def op_text(count, gm=1e-4):
    lines = []
    for k in range(count):
        for f in enc_check.OP_FIELDS:
            lines.append(f"in_{k}_{f} = {gm if f == 'gm' else 1e-15}")
    return "\n".join(lines + ["in_0_vgs = 0.45", "in_0_vds = 0.35"]) + "\n"


def test_read_op():
    ops, (vgs, vds) = enc_check.read_op(op_text(3), 3)
    assert len(ops) == 3 and vgs == 0.45 and vds == 0.35


@pytest.mark.parametrize("text, says", [
    (op_text(2), "0 lines in_2_gm"),
    (op_text(3) + "in_1_cgg = 1e-15\n", "2 lines in_1_cgg"),
    (op_text(3).replace("in_2_gm = 0.0001", "in_2_gm = x"), "not a number"),
    (op_text(3, gm=0.0), "not conducting"),
    (op_text(3).replace("in_0_vds = 0.35", "in_0_vds = nan"), "not finite"),
])
def test_read_op_refuses(text, says):
    with pytest.raises(enc_check.CheckError, match=says):
        enc_check.read_op(text, 3)


@pytest.mark.parametrize("log", ["", "trim_code = 4\n", "trim_code = 1\ntrim_code = 1\n", "trim_code = x\n"])
def test_read_code_refuses(log):
    with pytest.raises(enc_check.CheckError, match="trim_code"):
        enc_check.read_code(log)


def test_run_outside_signoff_fails():
    with pytest.raises(enc_check.CheckError, match="no SIGNOFF_HEADER"):
        enc_check.run({})


def test_deck_holds_the_bench_and_the_op_block():
    gates = enc_check.input_gates(SPLIT, 4)
    text = enc_check.deck("h.spice", "n.spice", "* title\nr1 a 0 1\n.control\nop\n.endc\n.end\n", gates, root="/r")
    assert text.startswith("* enc_check") and ".include h.spice\n.include n.spice\n" in text
    assert text.count(".control") == 2 and text.rstrip().endswith(".end")
    assert "in_3_cgbo" in text
    with pytest.raises(enc_check.CheckError, match="no .end"):
        enc_check.deck("h", "n", "* title\nr1 a 0 1\n", gates)
