"""analysis/restemp.py: res_xhigh_po at its card's temperature coefficients."""

import sys
from pathlib import Path

import pytest

from analysis import restemp

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("temp, kohm", [(-40, 172.6), (25, 147.3), (85, 126.9)])
def test_hand_value_w035_l20(temp, kohm):
    # 0.35 x 20 um at tt: the figures of the model hazard (DR-20)
    assert restemp.r_hand(0.35, 20.0, "nom", temp) / 1e3 == pytest.approx(kohm, abs=0.05)


def test_body_factor_sense():
    assert restemp.body_factor("nom", -40) > 1.15
    assert restemp.body_factor("nom", 85) < 0.87
    assert restemp.body_factor("high", 85) < restemp.body_factor("low", 85)


def test_true_length_keeps_the_cut():
    assert restemp.true_length(17.5, 1.0) == pytest.approx(17.5)
    assert restemp.true_length(7.0, 2.0) == pytest.approx(2 * 7.0 - restemp.LEFF_CUT_UM)


def test_scale_netlist_counts_and_scales():
    text = "XA1 a b s sky130_fd_pr__res_xhigh_po_0p35 l=17.5\nXA2 b c s sky130_fd_pr__res_xhigh_po_0p35 l=7\n"
    out, count = restemp.scale_netlist(text, 0.5)
    assert count == 2
    assert "l=8.7796" in out and "l=3.5296" in out


@pytest.mark.parametrize("text, says", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "no sky130_fd_pr__res_xhigh_po_0p35"),
    ("XA1 a b s sky130_fd_pr__res_xhigh_po_0p35 l=1x7\n", "cannot read the length"),
    ("", "no sky130_fd_pr__res_xhigh_po_0p35"),
])
def test_scale_netlist_refuses(text, says):
    with pytest.raises(restemp.RestempError, match=says):
        restemp.scale_netlist(text, 1.1)


@pytest.mark.parametrize("call", [lambda: restemp.body_factor("nokit", 25),
                                  lambda: restemp.r_hand(0.35, 0.05, "nom", 25)])
def test_refused_input(call):
    with pytest.raises(restemp.RestempError):
        call()


def test_main_fails_on_a_missing_netlist(tmp_path, capsys):
    assert restemp.main(["--res", "nom", "--temp", "85", "--netlist", str(tmp_path / "none.spice"),
                         "--out", str(tmp_path / "out.spice")]) == 1
    assert "restemp:" in capsys.readouterr().err


@pytest.mark.parametrize("temp", [-40, 85])
def test_ngspice_at_the_true_length(tmp_path, temp):
    """The second calculation: the kit's model in ngspice, at temp, with the body at its true
    length, against the card's value by hand; within 0.2 %. At the drawn length ngspice keeps
    the 25 C body, 15 % off at either end."""
    sys.path.insert(0, str(ROOT / "design" / "model"))
    import kit
    entry = dict(kit.corner("tt"), temp=float(temp))
    factor = restemp.body_factor("nom", temp)
    figures = {}
    for name, l_um in (("true", restemp.true_length(20.0, factor)), ("drawn", 20.0)):
        deck = ("* res_xhigh_po at its true length\n" + kit.header(entry) +
                f"xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_um:.6g}\nva a 0 0.01\n"
                ".control\nop\nlet r = -0.01 / i(va)\necho \"r_ohm = $&r\"\n.endc\n.end\n")
        figures[name] = kit.figures(kit.run(deck, tmp_path / name))["r_ohm"]
    hand = restemp.r_hand(0.35, 20.0, "nom", temp)
    assert figures["true"] == pytest.approx(hand, rel=0.002)
    assert not figures["drawn"] == pytest.approx(hand, rel=0.1)
