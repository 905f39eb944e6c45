"""Tests of the step-1 model's terms (design/model/channel.py) on a made-up devices table.

The table gives every device the same figures at every density (gm/ID 15 /V, gamma 1.4, ...), so
each term can be checked by hand. Hand numbers at 27 C: k T = 4.1441e-21 J; e/q per volt of C_f
0.8 pF = 2.71828 x 0.8e-12 / 1.602177e-19 = 1.35729e7 e/V.
"""
import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design" / "model"))

import channel  # noqa: E402
import devices  # noqa: E402
import enc  # noqa: E402

KT = enc.K * 300.15
PER_VOLT = math.e * 0.8e-12 / enc.Q


def made_up(gm_id=15.0, gamma=1.4, kf=1e-11, af=1.0, cgg=1.5e-15):
    entry = {"l_um": 0.35, "w_um": 10.0, "nf": 2, "vds_v": 0.4, "device": "x", "polarity": "n",
             "id_a_per_um": [1e-8, 1e-4], "vgs_v": [0.3, 0.8], "gm_id_per_v": [gm_id, gm_id],
             "gds_s_per_um": [1e-7, 1e-7], "cgg_f_per_um": [cgg, cgg], "cgg_op_f_per_um": [cgg, cgg],
             "cgd_f_per_um": [3e-16, 3e-16], "cdb_f_per_um": [5e-16, 5e-16], "gamma": [gamma, gamma],
             "kf_v2_um2": [kf, kf], "af": [af, af], "f_white_hz": 3e9}
    for name in devices.ARRAYS:          # fields the model does not read (vth_v, ...)
        entry.setdefault(name, [0.4, 0.4])
    corners = {}
    for name, temp, res, cap in (("tt", 27.0, "typ", "typ"), ("ss", 85.0, "high", "high"), ("ff", -40.0, "low", "low")):
        corners[name] = {"process": name, "vdd": 1.2, "temp": temp, "res": res, "cap": cap,
                         "devices": {key: dict(entry) for key in devices.DEVICES}}
    return {"generated_by": "tests/test_channel.py: made up", "kit": "made up", "corners": corners}


DATA = made_up()
POINT = channel.Point()


def corner(name="tt", point=POINT, data=DATA):
    return channel.Corner(data, point, name)


def test_input_thermal_by_hand():
    """W 200 um, 250 uA: g_m = 15 x 250e-6 = 3.75 mS; C_in = 10 + 0.8 + 0.3 + 0.3 (1.5 fF/um x 200) = 11.4 pF.
    S = 4 kT 1.4 / 3.75 mS = 6.1886e-18 V^2/Hz. ENC^2 = (e/q)^2 C^2 S / (8 tau)
    = 2.87865e38 x 1.2996e-22 x 6.1886e-18 / 4e-7 = 5.788e5 e^2: 760.8 e."""
    c = corner()
    assert c.gm_in == pytest.approx(3.75e-3)
    assert c.c_in == pytest.approx(11.4e-12, rel=1e-9, abs=0)
    assert math.sqrt(channel.input_thermal(c)) == pytest.approx(760.8, rel=2e-3)


def test_input_flicker_by_hand():
    """A = kf / (W L) = 1e-11 / 70 = 1.4286e-13 V^2; ENC^2 = (e/q)^2 C^2 A / 2 = 2.87865e38 x 1.2996e-22
    x 1.4286e-13 / 2 = 2.6723e3 e^2: 51.7 e."""
    assert math.sqrt(channel.input_flicker(corner())) == pytest.approx(51.7, rel=2e-3)


def test_shaper_resistors_by_hand():
    """CR: k T / (2 C1) = 4.1441e-21 / 8e-12 = 5.1801e-10 V^2, times (1.35729e7)^2: 9.5428e4 e^2, 308.9 e.
    RC: k T / C2 over g_b^2, g_b = 1.5e12 x e x 0.8e-12 / 0.85 = 3.8376: 2 x 9.5428e4 / 14.727 = 1.2960e4, 113.8 e."""
    c = corner()
    assert math.sqrt(channel.shaper_r1(c)) == pytest.approx(308.9, rel=2e-3)
    assert c.g_b == pytest.approx(3.8376, rel=1e-4)
    assert math.sqrt(channel.shaper_r2(c)) == pytest.approx(113.8, rel=2e-3)


def test_shaper_r2_smaller_for_more_gain_ahead():
    more = replace(POINT, g_a=2.0)
    assert channel.shaper_r1(corner(point=more)) == pytest.approx(channel.shaper_r1(corner()) / 4)


def test_follower_by_hand():
    """k T / (C_L + C_out) (gamma_f + gamma_b g_mb / g_mf) = 4.1441e-21 / 4e-12 x (1.4 + 1.4) = 2.9009e-9 V^2
    (53.86 uV); over 1.5 mV/fC x q = 2.40327e-7 V/e: 224.1 e. Without C_out: 448.2 e."""
    assert math.sqrt(channel.follower(corner())) == pytest.approx(224.1, rel=2e-3)
    assert math.sqrt(channel.follower(corner(point=replace(POINT, c_out=0.0)))) == pytest.approx(448.2, rel=2e-3)


def test_feedback_and_leakage_by_hand():
    """4 kT / 10 MOhm = 1.65764e-27 A^2/Hz; ENC^2 = 2.87865e38 x 1.65764e-27 x 6.25e-9 = 2982: 54.6 e.
    2 q 50 nA = 1.60218e-26: 28825 e^2, 169.8 e."""
    c = corner()
    assert math.sqrt(channel.feedback(c)) == pytest.approx(54.6, rel=2e-3)
    assert math.sqrt(channel.leakage(c)) == pytest.approx(169.8, rel=2e-3)


def test_mirror_reference_is_n_times_the_load():
    """With the same density in reference and load, N^2 S_ref = N S_load (gm_ref = gm_load / N)."""
    c = corner()
    n = POINT.in_i / POINT.i_ref
    assert channel.load_reference_unfiltered(c) == pytest.approx(n * channel.load_own(c), rel=1e-9)


def test_gate_filter_removes_the_reference():
    c = corner()
    assert channel.load_reference_filtered(c) < 0.05 * channel.load_reference_unfiltered(c)


def test_passives_move_with_the_corner():
    ss, ff = corner("ss"), corner("ff")
    assert ss.r_f == pytest.approx(11.5e6) and ff.r_f == pytest.approx(8.5e6)
    assert ss.c_f == pytest.approx(0.8e-12 * 1.136, rel=1e-9, abs=0)
    assert ff.c_sh1 == pytest.approx(4e-12 * 0.873, rel=1e-9, abs=0)
    assert ss.kt > corner().kt > ff.kt


def test_fault_raises_the_input_term_here():
    """A tenth of the width at the same current: on a flat table g_m stays, C_in falls, so the
    input term falls; on the kit's figures gm/ID falls at ten times the density (tests/test_model.py)."""
    c, f = corner(), corner(point=channel.fault(POINT))
    assert f.c_in < c.c_in
    assert channel.input_thermal(f) < channel.input_thermal(c)


def test_total_is_root_sum_of_squares():
    parts = channel.terms(DATA, POINT, "tt")
    assert len(parts) == len(channel.TERMS)
    assert channel.total(DATA, POINT, "tt") == pytest.approx(math.sqrt(sum(v for _, v in parts)))


def test_missing_device_fails():
    data = made_up()
    del data["corners"]["ss"]["devices"]["pfet_01v8_lvt_l1"]
    with pytest.raises(devices.DevicesError):
        channel.Corner(data, POINT, "ss")


def test_density_outside_the_table_fails():
    with pytest.raises(devices.DevicesError):
        channel.Corner(DATA, replace(POINT, in_w=1.0, in_i=250e-6), "tt")


def test_grid_integration_against_closed_forms():
    """The fixed 1 kHz to 10 GHz grid that the shaped terms use, on a white and a 1/f density."""
    s = 1e-17
    grid = channel._weighted_series(10e-12, s + 0 * channel.FREQ, 50e-9)
    assert grid == pytest.approx(enc.series_white(10e-12, s, 50e-9), rel=2e-3)
    grid = channel._weighted_series(10e-12, 1e-12 / channel.FREQ ** 1.2, 50e-9)
    assert grid == pytest.approx(enc.series_flicker(10e-12, 1e-12, 1.2, 50e-9), rel=2e-3)
