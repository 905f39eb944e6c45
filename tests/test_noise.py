"""Tests of analysis/noise.py, the post of the noise bench: ENC with the res_xhigh_po bodies."""
import math

import pytest

from analysis import noise

GAIN = 2.0e-7      # V a electron
DUT_IN = "onoise_total.m.xdut.xcsa_in.xm1.msky130_fd_pr__nfet_01v8_lvt"
HEAD = "onoise_total_r.xdut.xshaper_r1.xa1.x0.rend"
CELLS = """* two parts
.subckt fuku_channel in out vss
xcsa_in d in vss vss mosfoo
xshaper_r1 in out vss resfoo
.ends
.subckt mosfoo d g s b
xm1 d g s b sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
.ends
.subckt resfoo a b sub
xa1 a b sub sky130_fd_pr__res_xhigh_po_0p35 l=7
.ends
"""


def totals_text(values):
    return "\n".join(f"{k} = {v:.10e}" for k, v in values.items()) + "\n"


def sample(inp=3e-5, shot=1e-5, head=1e-6):
    """noise_totals lines: one input finger with its parts, one resistor's two heads, rshot."""
    total = math.sqrt(inp ** 2 + shot ** 2 + 2 * head ** 2)
    return {"inoise_total": 1.0, "onoise_total": total,
            DUT_IN: inp, DUT_IN + ".id": inp * 0.99, DUT_IN + ".1overf": inp * 0.1,
            HEAD + "1": head, HEAD + "1_thermal": head, HEAD + "1_1overf": 0.0,
            HEAD + "2": head, HEAD + "2_thermal": head,
            "onoise_total_rshot": shot, "onoise_total_rshot_thermal": shot}


def test_read_totals_and_device_totals():
    devices = noise.device_totals(noise.read_totals(totals_text(sample())))
    assert set(devices) == {"m.xdut.xcsa_in.xm1.msky130_fd_pr__nfet_01v8_lvt", "rshot",
                            "r.xdut.xshaper_r1.xa1.x0.rend1", "r.xdut.xshaper_r1.xa1.x0.rend2"}


@pytest.mark.parametrize("line, says", [
    ("onoise_total = 1e-4\nfoo bar\n", "not `name = number`"),
    ("onoise_total = 1e-4\nonoise_total_rx = -1e-9\n", "negative"),
    ("onoise_total = nan\n", "not finite"),
    ("onoise_total = 1e-4\nonoise_total = 1e-4\n", "twice"),
    ("onoise_total_rx = 1e-4\n", "no onoise_total"),
    ("onoise_total = 1e-4x\n", "not a number"),
])
def test_read_totals_refuses(line, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.read_totals(line)


def test_device_totals_must_add_up_just_past_the_tolerance():
    good = sample()
    good["onoise_total"] *= 1 + 0.4 * noise.SUM_TOL      # squares off by 0.8 SUM_TOL: passes
    noise.device_totals(noise.read_totals(totals_text(good)))
    bad = sample()
    bad["onoise_total"] *= 1 + 0.6 * noise.SUM_TOL       # squares off by 1.2 SUM_TOL: fails
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.device_totals(noise.read_totals(totals_text(bad)))


def test_part_of():
    assert noise.part_of("m.xdut.xcsa_in.xm1.msky130_fd_pr__nfet_01v8_lvt") == "csa_in"
    assert noise.part_of("r.xdut.xshaper_r1.xa1.x0.rend1") == "shaper_r1"
    assert noise.part_of("m.xdut.xcsa.xin.xm1.msky130_fd_pr__nfet_01v8_lvt") == "csa_in"
    assert noise.part_of("r.xdut.xshaper.xr1.xa1.x0.rend1") == "shaper_r1"
    assert noise.part_of("rshot") == "rshot"
    assert noise.part_of("rp") == "rp"


def test_heads_need_both():
    devices = noise.device_totals(noise.read_totals(totals_text(sample())))
    assert noise.heads(devices) == {"xshaper_r1.xa1": (1e-6, 1e-6)}
    del devices["r.xdut.xshaper_r1.xa1.x0.rend2"]
    with pytest.raises(noise.NoiseError, match="rend1 only"):
        noise.heads(devices)


def hand(inp, shot, head, ratio, temp_c):
    """The figures by hand: rshot's share scaled to 300.15 K, the body = heads x ratio / 2."""
    s2 = shot ** 2 * 300.15 / (temp_c + 273.15)
    b2 = 2 * head ** 2 * ratio / 2
    kit2 = inp ** 2 + s2 + 2 * head ** 2
    return {"enc_e": math.sqrt(kit2 + b2) / GAIN, "enc_0na_e": math.sqrt(kit2 + b2 - s2) / GAIN,
            "enc_kit_e": math.sqrt(kit2) / GAIN, "enc_bodies_e": math.sqrt(b2) / GAIN}


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_enc_against_hand(temp_c):
    devices = noise.device_totals(noise.read_totals(totals_text(sample())))
    figs = dict(noise.enc(devices, noise.heads(devices), {"xshaper_r1.xa1": 400.0}, GAIN, temp_c))
    for name, value in hand(3e-5, 1e-5, 1e-6, 400.0, temp_c).items():
        assert figs[name] == pytest.approx(value, rel=1e-9)
    assert figs["noise_gain_uv_e"] == pytest.approx(0.2)


@pytest.mark.parametrize("inp, head, first", [(3e-5, 1e-6, "csa_in"), (1e-6, 3e-6, "shaper_r1")])
def test_largest_parts_both_orders(inp, head, first):
    """The ranking counts each resistor's body with its part: the larger part comes first either way."""
    devices = noise.device_totals(noise.read_totals(totals_text(sample(inp=inp, shot=1e-7, head=head))))
    figs = noise.enc(devices, noise.heads(devices), {"xshaper_r1.xa1": 400.0}, GAIN, 27.0, top=2)
    contrib = [n for n, _ in figs if n.startswith("contrib_")]
    assert contrib[0] == f"contrib_{first}_e"
    assert len(contrib) == 2


def test_enc_refuses_no_shot_and_a_falling_output():
    devices = noise.device_totals(noise.read_totals(totals_text(sample())))
    with pytest.raises(noise.NoiseError, match="did not rise"):
        noise.enc(devices, {}, {}, -1e-7, 27.0)
    del devices["rshot"]
    with pytest.raises(noise.NoiseError, match="no rshot"):
        noise.enc(devices, {}, {}, GAIN, 27.0)


def test_geometries_from_the_netlist():
    assert noise.geometries(CELLS, ["xshaper_r1.xa1"]) == {"xshaper_r1.xa1": (0.35, 7.0)}
    with pytest.raises(noise.NoiseError, match="no res_xhigh_po at xshaper_r2.xa1"):
        noise.geometries(CELLS, ["xshaper_r2.xa1"])
    with pytest.raises(noise.NoiseError, match="cells.spice"):
        noise.geometries(CELLS.replace(".ends\n", "", 1), ["xshaper_r1.xa1"])


@pytest.mark.parametrize("deck, says", [
    ("* t\n.temp 27\n.include other.spice\n", "no line"),
    ("* t\n.include cells.spice\n", "not one"),
    ("* t\n.temp 27\n.temp 85\n.include cells.spice\n", "not one"),
    ("* t\n.temp hot\n.include cells.spice\n", "not a number"),
])
def test_header_refuses(deck, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.header(deck)


def test_header_reads_temperature():
    head, temp = noise.header("* run\n.lib x\n.temp 85\n.param vdd=1.14\n.include cells.spice\nrest\n")
    assert temp == 85.0 and head.endswith(".param vdd=1.14\n") and "rest" not in head


@pytest.mark.parametrize("text, says", [
    ("ratio_0 = 400\n", "0 lines ratio_1"),
    ("ratio_0 = 400\nratio_1 = 400\nratio_1 = 400\n", "2 lines ratio_1"),
    ("ratio_0 = 400\nratio_1 = -2\n", "not positive"),
    ("ratio_0 = 400\nratio_1 = x\n", "not a number"),
])
def test_read_ratios_refuses(text, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.read_ratios(text, 2)


@pytest.mark.parametrize("log, says", [
    ("noise_base_v = 0.47\n", "0 lines noise_peak_v"),
    ("noise_base_v = 0.47\nnoise_peak_v = 0.6\nnoise_peak_v = 0.6\n", "2 lines"),
    ("noise_base_v = 0.47\nnoise_peak_v = inf\n", "not finite"),
])
def test_read_levels_refuses(log, says):
    with pytest.raises(noise.NoiseError, match=says):
        noise.read_levels(log)


def test_main_without_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main([]) == 1
    assert "no --dir" in capsys.readouterr().err


def test_replica_against_the_kit_formula(tmp_path):
    """The second calculation of the body's share: R_body / R_head of a 0.35 x 7 um res_xhigh_po at tt,
    by the replica deck, against the kit's own equations (combined/continuous/models_resistors.spice;
    at tt, sheet 2000 Ohm, head factor 1, polycd 0), without the temperature terms (27 C against
    the model's 25 C: under 0.5 %). Within 2 %."""
    import sys
    sys.path.insert(0, str(noise.ROOT / "design" / "model"))
    import kit
    head = "* header\n" + kit.header(kit.corner("tt"))
    ratio = noise.run_replica(head, [(0.35, 7.0)], tmp_path / "replica")[0]
    w, l = 0.35, 7.0
    weff = w - 0.056 - 0.0672 * max(0.69 - w, 0)
    by_hand = (2000.0 * (l - 0.0592) / weff) / (188.2 / (weff + 1.41))
    assert ratio == pytest.approx(by_hand, rel=0.02)
    assert not ratio == pytest.approx(by_hand / 2, rel=0.02)
