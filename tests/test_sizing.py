"""Tests of step 2's sizing (design/sizing/): its limits, its trim-code pick, its hand predictions
against a second calculation, and the committed design/sizes.json. The loader's own tests are
tcltest (tests/sizes.tcl); `make sizes-diff` holds the committed file to a fresh run."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT / "design" / "model", ROOT / "design" / "sizing"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import devices  # noqa: E402
import kit  # noqa: E402
import kitfig  # noqa: E402
import predict  # noqa: E402
import sizing  # noqa: E402

SIZES = ROOT / "design" / "sizes.json"


# --- a prediction just past a limit is over ----------------------------------------------------

def test_idd_just_past_the_limit_is_over():
    assert predict.margin(500.1, None, 500.0)[0] is False
    assert predict.margin(500.0, None, 500.0)[0] is True
    assert predict.margin(499.9, None, 500.0) == (True, pytest.approx(0.1))


def test_a_range_is_over_on_both_sides():
    assert predict.margin(0.999, 1.0, 2.0)[0] is False
    assert predict.margin(2.001, 1.0, 2.0)[0] is False
    assert predict.margin(39.9, 40.0, 60.0)[0] is False
    assert predict.margin(60.1, 40.0, 60.0)[0] is False
    ok, m = predict.margin(45.0, 40.0, 60.0)
    assert ok and m == pytest.approx(5.0)


@pytest.mark.parametrize("bad", [float("nan"), None, "500", float("inf")])
def test_a_garbled_prediction_fails(bad):
    with pytest.raises(predict.PredictError):
        predict.margin(bad, None, 500.0)


def test_no_limit_fails():
    with pytest.raises(predict.PredictError):
        predict.margin(1.0)


# --- the trim code nearest 50 ns --------------------------------------------------------------

def test_nearest_code_unequal_distances_both_orders():
    assert predict.nearest_code({0: 47.0, 1: 54.0}) == 0        # 3 ns against 4 ns
    assert predict.nearest_code({0: 46.0, 1: 53.0}) == 1        # 4 ns against 3 ns
    assert predict.nearest_code({1: 54.0, 0: 47.0}) == 0        # the dict's order does not matter
    assert predict.nearest_code({1: 53.0, 0: 46.0}) == 1
    assert predict.nearest_code({0: 64.0, 1: 58.0, 2: 50.5, 3: 43.0}) == 2


def test_nearest_code_tie_takes_the_lower_code():
    assert predict.nearest_code({3: 45.0, 2: 55.0}) == 2


@pytest.mark.parametrize("bad", [{}, {0: float("nan"), 1: 50.0}, {0: None}, {0: "50"}])
def test_nearest_code_refuses_a_missing_or_garbled_peak(bad):
    with pytest.raises(predict.PredictError):
        predict.nearest_code(bad)


def test_trim_factor():
    # R0 of 2 units, trim[0]'s branch 6, trim[1]'s 3: conductances 1, 1/3, 2/3 of R0's
    assert predict.trim_factor(0, 2, 6, 3) == 1.0
    assert predict.trim_factor(1, 2, 6, 3) == pytest.approx(0.75)
    assert predict.trim_factor(2, 2, 6, 3) == pytest.approx(0.6)
    assert predict.trim_factor(3, 2, 6, 3) == pytest.approx(0.5)
    with pytest.raises(predict.PredictError):
        predict.trim_factor(4, 2, 6, 3)
    with pytest.raises(predict.PredictError):
        predict.trim_factor(1, 2, 0, 3)


def test_parallel_trim_hand():
    # 10 kOhm with 30 kOhm (and a 1 kOhm switch) in parallel: 10 * 31 / 41 kOhm
    assert sizing.parallel(10e3, 30e3, 15e3, 1, (1e3, 1e3)) == pytest.approx(10e3 * 31e3 / 41e3)
    assert sizing.parallel(10e3, 30e3, 15e3, 0, (1e3, 1e3)) == 10e3


# --- the pulse: closed forms and the second calculation -------------------------------------

def test_crrc_peak_closed_form():
    t, v = predict.crrc_peak(50e-9, 50e-9)
    assert t == 50e-9 and v == pytest.approx(1 / math.e)
    t, v = predict.crrc_peak(30e-9, 60e-9)
    assert t == pytest.approx(30e-9 * 60e-9 * math.log(0.5) / (30e-9 - 60e-9))


def test_three_poles_with_a_vanishing_third_is_the_crrc():
    t, v, _, _ = predict.peak3(40e-9, 40e-9, 1e-15)
    assert t == pytest.approx(40e-9, rel=1e-6) and v == pytest.approx(1 / math.e, rel=1e-6)


def test_hand_peak_against_scipy_signal():
    # an equal CR-RC of 40 ns, a 12 ns amplifier pole, the CSA's loop at 2 ns and 1 ns
    hand = predict.peak_hand(40e-9, 40e-9, 1 / 2e-9, 1 / 1e-9, 1 / 12e-9)
    num = predict.peak_numeric(40e-9, 40e-9, 1 / 2e-9, 1 / 1e-9, 1 / 12e-9)
    assert predict.agree(hand[0], num[0], 2.0)
    assert predict.agree(hand[1], num[1], 2.0)
    # and the ideal CR-RC by scipy.signal peaks at tau with 1/e, whatever the hand form says
    t, v = predict.peak_numeric(50e-9, 50e-9, 1e13, 1e14, 1e14)
    assert t == pytest.approx(50e-9, rel=2e-3) and v == pytest.approx(1 / math.e, rel=1e-3)


def test_agree_just_past_two_percent():
    assert predict.agree(102.0, 100.0, 2.0)
    assert not predict.agree(102.01, 100.0, 2.0)
    assert not predict.agree(97.99, 100.0, 2.0)
    with pytest.raises(predict.PredictError):
        predict.agree(1.0, 0.0, 2.0)


def test_committed_peaks_agree_with_scipy_signal():
    s = json.loads(SIZES.read_text())
    for corner, p in s["predicted"].items():
        assert predict.agree(p["peak_ns"], p["peak_numeric_ns"], 2.0), corner
        assert p["peaks_ns"][str(p["code"])] == p["peak_ns"]


def test_weights_of_an_ideal_crrc_are_its_tau():
    freq = np.logspace(3, 10, 7001)
    ts, tp = predict.weights(50e-9, 50e-9, 1e-15, freq)
    assert ts == pytest.approx(50e-9, rel=2e-3) and tp == pytest.approx(50e-9, rel=2e-3)


def test_rise_of_a_single_pole_is_ln9_tau():
    # w_f far above w_u: the loop is one pole at w_u, whose 10-90 % is ln(9) / w_u
    assert predict.rise_10_90(1 / 3e-9, 1e15) == pytest.approx(math.log(9) * 3e-9, rel=2e-3)
    assert predict.damping(1.0, 2.0) == pytest.approx(1 / math.sqrt(2))


def test_charge_kept_hand():
    # 12 pF on the input, 0.8 pF Cf, open-loop gain 60: 1 / (1 + 12 / 48) = 0.8
    assert predict.charge_kept(12e-12, 0.8e-12, 60.0) == pytest.approx(0.8)
    assert predict.charge_kept(12e-12, 0.8e-12, 1e12) == pytest.approx(1.0)
    with pytest.raises(predict.PredictError):
        predict.charge_kept(12e-12, 0.8e-12, 0.0)


def test_follower_gain_hand():
    assert sizing.follower_gain({"gm": 1e-3, "gmb": 0.1e-3, "gds": 0.05e-3}, 0.05e-3) == pytest.approx(1 / 1.2)


def test_enbw_of_one_pole_is_w_over_4():
    # 1 / (1 + s/w) with the second pole far off: the integral of |H|^2 over f is w / 4
    w = 2 * math.pi * 1e6
    assert sizing.enbw(w, 1e15) == pytest.approx(w / 4, rel=1e-2)


def test_slew_just_enough_and_just_short():
    # 100 fC on 0.8 pF: 0.125 V; over 4 ns 80 % of the charge is 20 uA; 0.125 V on 12.5 kOhm 10 uA
    need, _, t = predict.slew_time(100e-15, 0.8e-12, 12.5e3, 30.01e-6, 4e-9)
    assert need == pytest.approx(30e-6) and t == 0.0
    _, _, t = predict.slew_time(100e-15, 0.8e-12, 12.5e3, 29.9e-6, 4e-9)
    assert t > 4e-9


# --- headroom, hold, loop, T-network, area ----------------------------------------------------

def test_headroom_hand():
    low, room = predict.headroom(0.85, 0.08, 0.36, 0.34)
    assert low == pytest.approx(0.41) and room == pytest.approx(0.07)
    assert predict.headroom(0.85, 0.08, 0.36, 0.411)[1] < 0


def test_droop_is_i_t_over_c():
    assert predict.droop(1e-12, 40e-3, 2e-12) == pytest.approx(20e-3)
    with pytest.raises(predict.PredictError):
        predict.droop(1e-12, 40e-3, 0.0)


def test_crossover_hand():
    # 3 uS on 2.5 pF through 3 MOhm into 1.5 MOhm: 3e-6 1.5e6 / (2.5e-12 3e6) = 6e5 rad/s
    assert predict.crossover(3e-6, 2.5e-12, 3e6, 1.5e6) == pytest.approx(6e5)


def test_t_network_hand():
    r_t, r_n, lift = predict.t_network(100e3, 200e3, 1e15)       # r_c open: a plain 300 kOhm
    assert r_t == pytest.approx(300e3) and r_n == pytest.approx(300e3) and lift == pytest.approx(1.0)
    r_t, r_n, lift = predict.t_network(350e3, 700e3, 500e3)
    assert r_t == pytest.approx(350e3 + 700e3 + 350e3 * 700e3 / 500e3)
    assert r_n == pytest.approx(700e3 + 350e3 * 500e3 / 850e3)
    assert lift == pytest.approx(1.7)


def test_area_total():
    s, t = predict.area_total({"a": 100.0, "b": 300.0}, 0.4)
    assert s == 400.0 and t == pytest.approx(560.0)
    with pytest.raises(predict.PredictError):
        predict.area_total({"a": 0.0}, 0.4)


# --- the limits, the check, the committed file ------------------------------------------------

def test_limits_read_the_locked_rows():
    lim = sizing.limits()
    assert lim["idd"][1] == 500 and lim["enc"][1] == 1200 and lim["peaking"][:2] == (40, 60)


def test_limits_refuse_a_missing_row(tmp_path):
    text = (ROOT / "signoff" / "channel.limits.toml").read_text().replace('name = "rise"', 'name = "nokit_rise"')
    f = tmp_path / "limits.toml"
    f.write_text(text)
    with pytest.raises(sizing.SizingError, match="no row rise"):
        sizing.limits(f)


def _areas(tmp_path, s, change=None, drop=None, garble=False):
    lines = []
    for block, b in s["blocks"].items():
        for part, p in b["parts"].items():
            if (block, part) == drop:
                continue
            area = p["area_um2"] * (1.01 if (block, part) == change else 1.0)
            lines.append(f"{block} {part} {p['cell']} {area} -")
    if garble:
        lines.append("csa in")
    f = tmp_path / "areas.txt"
    f.write_text("\n".join(lines) + "\n")
    return f


def test_check_finds_a_changed_area_and_a_missing_part(tmp_path):
    s = json.loads(SIZES.read_text())
    assert sizing.check(SIZES, _areas(tmp_path, s)) == 0
    assert sizing.check(SIZES, _areas(tmp_path, s, change=("shaper", "r1"))) == 1
    assert sizing.check(SIZES, _areas(tmp_path, s, drop=("csa", "ring"))) == 1
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.check(SIZES, _areas(tmp_path, s, garble=True))


def test_committed_sizes_names_its_command_first():
    s = json.loads(SIZES.read_text())
    assert list(s)[0] == "generated_by" and "make sizes" in s["generated_by"]
    assert set(s["predicted"]) == {"tt", "ss", "ff"}
    for block in ("csa", "bias", "shaper", "follower", "rebalance"):
        assert s["blocks"][block]["parts"], block


# --- the rebalance loop: V_bl, the hold level, the hold switch's leakage -----------------------

# the scratch ops' V_GS of the input device at tt / ss / ff (the replica's is REPLICA_DIBL lower)
INPUT_VGS = {"tt": 0.5066, "ss": 0.4902, "ff": 0.5304}


def test_vbl_offset_at_17_20_is_about_40_mv():
    for corner, vgs in INPUT_VGS.items():
        assert 0.035 < sizing.vbl_offset(vgs, corner) < 0.045, corner
    # by hand at tt: 1.85 (0.5066 - 0.0193) - 1.7 x 0.5066
    assert sizing.vbl_offset(0.5066, "tt") == pytest.approx(0.040285, abs=1e-6)


def test_vbl_offset_at_15_20_runs_into_the_floor():
    # the scratch ops: V_bl 0.853 / 0.824 / 0.892 V, 8 to 10 mV under the baseline
    for corner, vgs in INPUT_VGS.items():
        with pytest.raises(sizing.SizingError, match="floor"):
            sizing.vbl_offset(vgs, corner, top=15)


def test_vbl_offset_just_past_zero():
    # 0.15 V_GS = 1.85 x 19.3 mV where V_bl meets the baseline
    zero = 1.85 * sizing.REPLICA_DIBL["tt"] / 0.15
    assert sizing.vbl_offset(zero * 1.001, "tt") > 0
    with pytest.raises(sizing.SizingError, match="floor"):
        sizing.vbl_offset(zero * 0.999, "tt")


def test_vbl_offset_needs_the_corner_measured():
    with pytest.raises(sizing.SizingError, match="nocorner"):
        sizing.vbl_offset(0.5, "nocorner")


def _committed_blocks():
    return json.loads(SIZES.read_text())["blocks"]


def test_hold_level_hand():
    data = devices.load(sizing.DEVICES)
    blocks = _committed_blocks()
    vgs = devices.at(data, "tt", "nfet_01v8_lvt_l16", 75e-9 / 0.42)["vgs_v"]
    assert sizing.hold_level(data, blocks, "tt", 75e-9, 3e6) == pytest.approx(vgs + 0.225)


def test_hold_level_refuses_a_correction_source_of_another_length():
    data = devices.load(sizing.DEVICES)
    blocks = _committed_blocks()
    blocks["rebalance"]["parts"]["corr"]["opts"]["-l"] = 1
    with pytest.raises(sizing.SizingError, match="nfet_01v8_lvt_l16"):
        sizing.hold_level(data, blocks, "tt", 75e-9, 3e6)


def test_committed_rebalance_switches():
    parts = _committed_blocks()["rebalance"]["parts"]
    assert [parts[k]["opts"]["-dev"] for k in ("sw_a", "sw_ap", "sw_b", "sw_c", "inv_n", "inv_p")] == \
        ["nfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8_lvt"]
    assert (parts["corr"]["opts"]["-w"], parts["corr"]["opts"]["-l"]) == (0.42, 16)


def test_hold_leak_deck_is_a_pfet_with_its_well_on_the_far_end():
    text = kitfig.deck(kit.corner("ss"), {}, {"hold": (0.42, 0.35, 0.8)})
    lines = text.splitlines()
    assert "VSGhold sg_hold 0 1.14" in lines
    assert "XShold h_hold sg_hold m_hold m_hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" in lines
    assert "VMhold m_hold 0 0.8" in lines and "VHhold h_hold 0 0.8" in lines
    assert "XShold_open h_hold_open sg_hold m_hold_open m_hold_open sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35" in lines
    assert "VMhold_open m_hold_open 0 0.5" in lines and "VHhold_open h_hold_open 0 0.8" in lines


def test_kitfig_without_the_open_leak_fails(monkeypatch, tmp_path):
    names = [f"res_{w}_{n}" for w in kitfig.RES_WIDTHS for n in (10, 40)]
    out = [f"{n} = {1e4 if n.endswith('_10') else 3e4}" for n in names]
    out += ["mim_10 = 2.2e-13", "mim_20 = 8.4e-13", "leak_hold = -0"]
    monkeypatch.setattr(kit, "run", lambda deck, folder: "\n".join(out) + "\n")
    with pytest.raises(kitfig.KitFigError, match="leak_hold_open"):
        kitfig.corner_figures("tt", {}, {"hold": (0.42, 0.35, 0.8)}, work=tmp_path)
    out.append("leak_hold_open = 1.6e-11")
    figs = kitfig.corner_figures("tt", {}, {"hold": (0.42, 0.35, 0.8)}, work=tmp_path)
    assert figs["leak"]["hold"] == {"buffered_a": 0.0, "open_a": 1.6e-11}
    assert math.copysign(1.0, figs["leak"]["hold"]["buffered_a"]) == 1.0
