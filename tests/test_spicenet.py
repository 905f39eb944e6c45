"""Tests of analysis/spicenet.py, the SPICE netlist walker.

The netlists are in tests/cases/spicenet, written by hand. None is read from build/.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.spicenet import NetlistError, gates_on, leaves, parse, resistors  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spicenet"


def read(name):
    return parse((CASES / name).read_text())


def walk(name, top):
    return leaves(read(name), top)


# --- a device split into pieces (split.spice) ---

def test_gates_on_pieces_count_4():
    found = gates_on(walk("split.spice", "top"), "in")
    assert [leaf.path for leaf in found] == ["xin1", "xin2", "xin3", "xdeep.xlevel2.m1"]


def test_gates_on_net_name_any_case():
    assert len(gates_on(walk("split.spice", "TOP"), "IN")) == 4


def test_drain_on_net_and_gate_on_inx_not_counted():
    paths = [leaf.path for leaf in gates_on(walk("split.spice", "top"), "in")]
    for miss in ("xdrain", "xinx", "mplain", "xres", "cin", "rin", "xdeep.xlevel2.xm2",
                 "xdeep.xlevel2.m3"):
        assert miss not in paths
    assert [leaf.path for leaf in gates_on(walk("split.spice", "top"), "inx")] == ["xinx",
                                                                                  "mplain"]


def test_no_gate_on_net_is_empty():
    found = walk("split.spice", "top")
    assert gates_on(found, "out") == []       # xload has its drain on out
    assert gates_on(found, "nowhere") == []


def test_net_names_seen_from_top():
    by_path = {leaf.path: leaf for leaf in walk("split.spice", "top")}
    assert len(by_path) == 20
    assert by_path["xdeep.xlevel2.m1"].nodes == ["xdeep.mid", "in__3", "vss", "vss"]
    assert by_path["xdeep.xlevel2.m3"].nodes == ["xdeep.mid", "xdeep.xlevel2.in", "vss", "vss"]
    assert by_path["xlocal.xlevel2.xm4"].nodes == ["vpwr", "xlocal.mid", "vpwr", "vpwr"]
    assert by_path["xlocal.xlevel2.c1"].nodes == ["xlocal.mid", "0"]
    assert by_path["xin1"].cell == "sky130_fd_pr__nfet_01v8_lvt"
    assert by_path["mplain"].cell == "nch"
    assert by_path["cin"].cell == "" and by_path["cin"].params == {"value": "1p"}


@pytest.mark.xfail(strict=True, reason="Magic 8.3.629 extresist names a net's pieces NET.tN "
                   "(seen on a hand-drawn nfet in sky130A); gates_on reads only NET__*")
def test_gate_on_magic_piece():
    assert len(gates_on(walk("magic_pieces.spice", "cut"), "in")) == 1


# --- parsing: case, continuation lines, comments, dot lines ---

def test_case_and_continuation_lines():
    subckts = read("split.spice")
    assert sorted(subckts) == ["level1", "level2", "top"]
    assert subckts["top"].ports == ["in", "out", "vdd", "vss"]
    elements = {e[0]: e for e in subckts["top"].elements}
    want = (["d1", "in__2", "vss", "vss"], "sky130_fd_pr__nfet_01v8_lvt",
            {"w": "5", "l": "0.35"})
    assert elements["xin3"][1:] == want
    assert elements["xin2"][1:] == (["d1", "in__1", "vss", "vss"], want[1], want[2])
    assert elements["xin1"][1:] == (["d1", "in", "vss", "vss"], want[1], want[2])
    assert elements["xdeep"][1:] == (["in__3", "vss"], "level1", {})


# --- port counts, both orders ---

def test_ports_equal():
    assert [leaf.path for leaf in walk("ports.spice", "top_ok")] == ["xa.r1", "xb.r1", "xb.r2"]


@pytest.mark.parametrize("top, path, nodes, ports", [
    ("top_more", "xt", 3, 2),
    ("top_fewer", "xt", 2, 3),
    ("wrap", "xo.xt", 3, 2),
])
def test_port_count_mismatch(top, path, nodes, ports):
    with pytest.raises(NetlistError) as err:
        walk("ports.spice", top)
    assert f"{path}: {nodes} nodes" in str(err.value)
    assert f"has {ports} ports" in str(err.value)


# --- garbled input ---

@pytest.mark.parametrize("name, words", [
    ("missing_ends.spice", "subckt a (line 2) has no .ends"),
    ("missing_ends_next.spice", "line 4: .subckt inside subckt a"),
    ("missing_ends_end.spice", "line 4: .end inside subckt a"),
    ("stray_ends.spice", "line 5: .ends with no .subckt"),
    ("ends_name.spice", "line 4: .ends b closes subckt a"),
    ("duplicate.spice", "line 5: subckt cell defined twice"),
    ("continuation_first.spice", "line 2: continuation line with nothing before it"),
    ("x_short.spice", "line 3: x1: X line"),
    ("m_short.spice", "line 3: m1: M line"),
    ("kind.spice", "line 3: v1: element kind 'v'"),
    ("element_twice.spice", "line 4: r1 twice"),
])
def test_garbled_netlist_raises(name, words):
    with pytest.raises(NetlistError) as err:
        read(name)
    assert words in str(err.value)


def test_undefined_top_raises():
    with pytest.raises(NetlistError, match="top cell notop is not defined"):
        walk("split.spice", "notop")


def test_subckt_in_itself_raises():
    with pytest.raises(NetlistError, match="xself: loop instantiates itself"):
        walk("ports.spice", "loop")


# --- resistors ---

def test_resistors_width_from_suffix_and_from_w():
    assert resistors(walk("resistors.spice", "bank")) == [
        ("xa1.x0", 0.69, 1.38),      # w= in the wrapper; l from the instance
        ("xa2", 1.41, 10.0),         # suffix _1p41
        ("xa3", 0.35, 3.5),          # suffix _0p35
        ("xa4", 5.73, 20.0),         # w=5.73, on a continuation line
        ("xdefault.x0", 0.69, 1.0),  # l from the wrapper's default
    ]


def test_resistors_other_prefix():
    found = walk("resistors.spice", "bank")
    assert resistors(found, prefix="sky130_fd_pr__res_high_po") == [("xa5", 0.35, 3.5)]


def test_resistors_none_is_empty():
    assert resistors(walk("split.spice", "level2")) == []


@pytest.mark.parametrize("top, words", [
    ("no_width", "xr: no width"),
    ("no_length", "xr: no length"),
    ("neither", "xr: no width and no length"),
    ("wide_suffix", "xr: w=0.35 but the cell sky130_fd_pr__res_xhigh_po_0p69 is 0.69 um wide"),
    ("wide_param", "xr: w=0.69 but the cell sky130_fd_pr__res_xhigh_po_0p35 is 0.35 um wide"),
    ("expr_length", "xr: l={2*lu} is not a plain number"),
    ("unit_length", "xr: l=3u is not a plain number"),
])
def test_resistor_leaf_garbled_raises(top, words):
    with pytest.raises(NetlistError) as err:
        resistors(walk("res_bad.spice", top))
    assert words in str(err.value)
