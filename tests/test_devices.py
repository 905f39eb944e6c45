"""Tests of design/model/devices.py, the figures of the kit's transistors (issue 9, part 3).

The hand-written cases in tests/cases/devices/ hold two points a device, the same for every corner
and device: id 1e-6 and 1e-5 A/um, gm_id 20 then 10 /V (falling), gamma 1.0 then 2.0 (rising),
kf 1e-10 then 3e-10 V^2 um^2. At id = 2e-6 A/um the log fraction is u = log10(2) = 0.30103, so by
hand gm_id = 20 - 10 u = 16.9897 /V, gamma = 1 + u = 1.30103, kf = 1e-10 + 2e-10 u = 1.60206e-10,
gm = 16.9897 x 2e-6 = 3.39794e-5 S/um. At id = 10^-5.5 A/um, u = 0.5: gm_id 15, gamma 1.5.

The tests that run ngspice (regeneration, hand checks, second simulations) need the kit under
PDK_ROOT and ngspice on PATH; without them they fail, never skip.
"""

import functools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "design" / "model"
if str(MODEL) not in sys.path:
    sys.path.insert(0, str(MODEL))

import devices  # noqa: E402
import kit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "devices"
SCRIPT = MODEL / "devices.py"
COMMITTED = MODEL / "devices.json"
KEY = "nfet_01v8_lvt_l0p35"
Q = 1.602176634e-19     # C
# pytest.approx passes anything within 1e-12 absolute by default: every figure here is far smaller
approx = functools.partial(pytest.approx, abs=0)


def cli(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, env=env, stdin=subprocess.DEVNULL)


def minimal():
    return json.loads((CASES / "devices_min.json").read_text())


def write(tmp_path, data, name="case.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def first_line_fails(path):
    done = cli("--check", path)
    assert done.returncode == 1, done.stdout + done.stderr
    assert done.stdout.startswith("devices: "), done.stdout
    return done.stdout


# ---- load() and --check on the hand-written cases -------------------------------------------

def test_minimal_case_loads():
    data = devices.load(CASES / "devices_min.json")
    assert set(data["corners"]) == {"tt", "ss", "ff"}
    done = cli("--check", CASES / "devices_min.json")
    assert done.returncode == 0, done.stdout + done.stderr


BAD_FILES = [
    ("devices_no_ss.json", ["corner ss missing"]),
    ("devices_no_field.json", ["corner ff", "device pfet_01v8_lvt_l1", "field gamma missing"]),
    ("devices_garbled.json", ["line 20", "not JSON", "corner ss", "device nfet_03v3_nvt_l0p5",
                              "field kf_v2_um2"]),
    ("devices_nan.json", ["corner tt", "device nfet_01v8_lvt_l0p5", "field gamma[1]", "not a finite number"]),
    ("devices_string.json", ["corner ff", "device nfet_01v8_lvt_l1", "field cgg_f_per_um[1]",
                             "not a finite number: '1.2.3e-5'"]),
]


@pytest.mark.parametrize("name, words", BAD_FILES)
def test_bad_case_fails(name, words):
    with pytest.raises(devices.DevicesError) as err:
        devices.load(CASES / name)
    for word in words:
        assert word in str(err.value), str(err.value)
    out = first_line_fails(CASES / name)
    for word in words:
        assert word in out, out


def test_missing_file_fails(tmp_path):
    with pytest.raises(devices.DevicesError, match="can't read"):
        devices.load(tmp_path / "none.json")
    assert "can't read" in first_line_fails(tmp_path / "none.json")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.json"
    path.write_text("")
    with pytest.raises(devices.DevicesError, match="not JSON"):
        devices.load(path)
    first_line_fails(path)


def test_not_a_table_fails(tmp_path):
    with pytest.raises(devices.DevicesError, match="no corners table"):
        devices.load(write(tmp_path, [1, 2]))


def edited(edit):
    data = minimal()
    edit(data["corners"]["ss"]["devices"]["pfet_01v8_lvt_l0p5"], data)
    return data


MUTATIONS = [
    ("unequal length", lambda d, _: d["gamma"].append(3.0), "field gamma: 3 values, id_a_per_um has 2"),
    ("one point", lambda d, _: [d[f].pop() for f in devices.ARRAYS], "1 values, at least 2 needed"),
    ("id equal", lambda d, _: d.update(id_a_per_um=[1e-6, 1e-6]), "id_a_per_um[1]: 1e-06 does not rise"),
    ("id falling", lambda d, _: d.update(id_a_per_um=[1e-5, 1e-6]), "id_a_per_um[1]: 1e-06 does not rise"),
    ("infinite", lambda d, _: d["af"].__setitem__(0, math.inf), "field af[0]: not a finite number"),
    ("bool", lambda d, _: d["vgs_v"].__setitem__(1, True), "field vgs_v[1]: not a finite number"),
    ("not an array", lambda d, _: d.update(gds_s_per_um=1e-7), "field gds_s_per_um: not an array"),
    ("device key missing", lambda d, data: data["corners"]["ss"]["devices"].pop("pfet_01v8_lvt_l0p5"),
     "corner ss, device pfet_01v8_lvt_l0p5: missing"),
    ("wrong device", lambda d, _: d.update(device="nfet_01v8_lvt"), "field device/polarity"),
    ("wrong length", lambda d, _: d.update(l_um=0.35), "field l_um: 0.35, the key says 0.5"),
    ("wrong temp", lambda d, data: data["corners"]["ss"].update(temp=27), "field temp: 27.0, the specification"),
    ("scalar missing", lambda d, _: d.pop("vds_v"), "field vds_v missing"),
    ("scalar zero", lambda d, _: d.update(w_um=0), "field w_um: not positive"),
]


@pytest.mark.parametrize("what, edit, words", MUTATIONS, ids=[m[0] for m in MUTATIONS])
def test_mutation_fails(tmp_path, what, edit, words):
    path = write(tmp_path, edited(edit))
    with pytest.raises(devices.DevicesError) as err:
        devices.load(path)
    assert words in str(err.value), str(err.value)
    assert "corner ss" in str(err.value)
    first_line_fails(path)


@pytest.mark.parametrize("field", devices.POSITIVE)
@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_not_positive_fails(tmp_path, field, value):
    path = write(tmp_path, edited(lambda d, _: d[field].__setitem__(0, value)))
    with pytest.raises(devices.DevicesError, match=rf"field {field}\[0\]: not positive"):
        devices.load(path)


@pytest.mark.parametrize("field", devices.POSITIVE)
def test_just_positive_loads(tmp_path, field):
    """Just inside the limit: the least positive figure loads (ids stay rising)."""
    tiny = 1e-30 if field != "id_a_per_um" else 1e-12
    devices.load(write(tmp_path, edited(lambda d, _: d[field].__setitem__(0, tiny))))


def test_id_just_rising_loads(tmp_path):
    devices.load(write(tmp_path, edited(lambda d, _: d.update(id_a_per_um=[1e-6, 1.000001e-6]))))


# ---- at() -----------------------------------------------------------------------------------

def test_at_inside_and_at_the_ends():
    data = devices.load(CASES / "devices_min.json")
    for x, gm_id in [(1e-6, 20.0), (1e-6 * (1 + 1e-9), 20.0), (1e-5 * (1 - 1e-9), 10.0), (1e-5, 10.0)]:
        assert devices.at(data, "ss", "pfet_01v8_lvt_l1", x)["gm_id_per_v"] == approx(gm_id, abs=1e-6)


@pytest.mark.parametrize("x", [1e-6 * (1 - 1e-9), 1e-5 * (1 + 1e-9), 0.0, -1e-6, math.nan, math.inf])
def test_at_outside_fails(x):
    data = devices.load(CASES / "devices_min.json")
    with pytest.raises(devices.DevicesError, match="corner ss, device pfet_01v8_lvt_l1"):
        devices.at(data, "ss", "pfet_01v8_lvt_l1", x)


@pytest.mark.parametrize("corner, key", [("nocorner", KEY), ("tt", "nodevice")])
def test_at_unknown_fails(corner, key):
    data = devices.load(CASES / "devices_min.json")
    with pytest.raises(devices.DevicesError, match=f"no corner {corner} with device {key}"):
        devices.at(data, corner, key, 2e-6)


def test_at_hand_interpolation():
    """gm_id falls and gamma rises between the two points (module docstring for the hand values)."""
    data = devices.load(CASES / "devices_min.json")
    got = devices.at(data, "tt", KEY, 2e-6)
    assert got["gm_id_per_v"] == approx(16.9897, rel=1e-5)
    assert got["gamma"] == approx(1.30103, rel=1e-5)
    assert got["kf_v2_um2"] == approx(1.60206e-10, rel=1e-5)
    assert got["gm_s_per_um"] == approx(3.39794e-5, rel=1e-5)
    assert (got["l_um"], got["vds_v"], got["temp"]) == (0.35, 0.4, 27)
    mid = devices.at(data, "ff", "nfet_03v3_nvt_l0p5", 10 ** -5.5)
    assert (mid["gm_id_per_v"], mid["gamma"], mid["temp"], mid["vds_v"]) == (
        approx(15.0), approx(1.5), -40, 0.6)


@pytest.mark.parametrize("values, expected", [([20.0, 10.0], 16.9897), ([10.0, 20.0], 13.0103)])
def test_at_both_orders(tmp_path, values, expected):
    """The same two ids with the figure given falling and rising: each order by hand."""
    data = minimal()
    data["corners"]["tt"]["devices"][KEY]["gm_id_per_v"] = values
    data = devices.load(write(tmp_path, data))
    assert devices.at(data, "tt", KEY, 2e-6)["gm_id_per_v"] == approx(expected, rel=1e-5)


def test_at_picks_the_right_interval(tmp_path):
    """Three points: a density in the second interval uses points 2 and 3, not 1 and 2."""
    data = minimal()
    entry = data["corners"]["tt"]["devices"][KEY]
    for field in devices.ARRAYS:
        entry[field].append(entry[field][-1])
    entry["id_a_per_um"][2] = 1e-4
    entry["gamma"][2] = 4.0
    data = devices.load(write(tmp_path, data))
    assert devices.at(data, "tt", KEY, 2e-5)["gamma"] == approx(2.0 + 2.0 * math.log10(2), rel=1e-9)


# ---- the deck and the reduction of a run's figures --------------------------------------------

@pytest.mark.parametrize("corner, key, lines", [
    ("tt", KEY, ["Vd d 0 dc 0.4 ac 0", "Vs s 0 dc 0", "Vb b 0 dc 0", "Vg g 0 dc 0 ac 1", "Hout out 0 Vd 1",
                 "X1 d g s b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2", "dc vg -1.2 1.2 0.001",
                 ".temp 27"]),
    ("ss", "pfet_01v8_lvt_l1", ["Vd d 0 dc 0.74 ac 0", "Vs s 0 dc 1.14", "Vb b 0 dc 1.14",
                                "X1 d g s b sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2", "dc vg 2.28 0 -0.001",
                                ".temp 85"]),
    ("ff", "nfet_03v3_nvt_l0p5", ["Vd d 0 dc 0.6 ac 0", "X1 d g s b sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=2",
                                  "dc vg -1.26 1.26 0.001", ".temp -40"]),
])
def test_deck_bias(corner, key, lines):
    """Source, body and drain of each polarity: nfet at 0 with V_D = +|V_DS|, pfet at the corner's vdd
    with V_D = vdd - |V_DS| and the gate swept down from 2 vdd (V_SG from -vdd to vdd)."""
    text = devices.deck(kit.corner(corner), key).splitlines()
    for line in lines:
        assert line in text, line


WHITE = 2.0e-24     # A^2/Hz
FLICK = 4.0e-21     # A^2/Hz at 1 kHz, falling as f^-1.2
GM = 2.0e-4         # S


def raw_point(**change):
    raw = {"vx": 0.6, "id": 1e-5, "vgs": 0.6, "vds": 0.4, "vth": 0.45, "vdsat": 0.1, "gm": GM, "gds": 4e-6,
           "cgg": 1.5e-14, "cgd": -3e-17, "cgso": 2.5e-15, "cgdo": 2.5e-15, "cgbo": 1e-20, "capbd": 1.3e-15,
           "igac": 1.25e-7, "igdac": 1.7e-9}
    for i in devices.NOISE_AT:
        f = devices.F_NOISE[i]
        raw[f"f{i}"] = f
        raw[f"s{i}"] = WHITE + FLICK * (1e3 / f) ** 1.2
    raw.update(change)
    return raw


def test_figures_by_hand():
    """A made-up run: white 2e-24 A^2/Hz, 1/f 4e-21 A^2/Hz at 1 kHz falling as f^-1.2, gm 0.2 mS at
    10 uA, W = 10 um, L = 0.35 um, at ss (85 C). By hand: the white part alone gives
    2e-24 / (4 k 358.15 K 2e-4 S) = 0.505582; S_id(1 GHz) also holds the 1/f tail, 4e-21 x 1e-7.2 =
    2.52e-28 A^2/Hz (1.26e-4 of it), so gamma = 0.505646. af = 1.2 within 1e-6 (the tail comes off both
    fit points alike); kf = (S(1k) - S(1G)) / gm^2 x W L x 1000^af = 1e-13 x 3.5 x 3981 = 1.393e-9."""
    entry, notes = devices.figures_of(kit.corner("ss"), KEY, [raw_point(), raw_point(id=2e-5)])
    tail = FLICK * 1e-6 ** 1.2                    # the 1/f part left at 1 GHz
    s1k, s10k = FLICK - tail, FLICK * 10 ** -1.2 - tail
    af = math.log10(s1k / s10k)
    assert entry["gamma"][0] == approx(0.505646, rel=1e-5)
    assert entry["gamma"][0] == approx((WHITE + tail) / (4 * 1.380649e-23 * 358.15 * GM), rel=1e-5)
    assert af == approx(1.2, abs=1e-6)
    assert entry["af"][0] == approx(af, rel=1e-5)
    assert entry["kf_v2_um2"][0] == approx(s1k / GM ** 2 * 10 * 0.35 * 1e3 ** af, rel=1e-5)
    assert entry["kf_v2_um2"][0] == approx(1.393e-9, rel=1e-3)
    assert entry["id_a_per_um"] == [1e-6, 2e-6]
    assert entry["gm_id_per_v"] == [20.0, 10.0]
    assert entry["cgg_f_per_um"][0] == approx(1.25e-7 / (2 * math.pi * 1e6) / 10, rel=1e-5)
    assert entry["cgg_op_f_per_um"][0] == approx((1.5e-14 + 5e-15 + 1e-20) / 10, rel=1e-5)
    assert entry["cgd_f_per_um"][0] == approx((3e-17 + 2.5e-15) / 10, rel=1e-5)
    assert entry["cdb_f_per_um"][0] == approx(1.3e-16, rel=1e-5)
    assert entry["gds_s_per_um"][0] == approx(4e-7, rel=1e-5)
    assert entry["cgd_ac_f_per_um"][0] == approx(1.7e-9 / (2 * math.pi * 1e6) / 10, rel=1e-5)
    assert (entry["vgs_v"][0], entry["vth_v"][0], entry["vdsat_v"][0]) == (0.6, 0.45, 0.1)
    assert notes[0][4] == approx(1.0, abs=1e-4)     # measured / fitted 1/f part at 100 kHz


def excess_raw(excess):
    """S_id at 1 GHz raised over the rest of 1e8 .. 1e10 Hz by `excess` (relative)."""
    flat = {f"s{devices.noise_index(f)}": WHITE for f in devices.F_FLAT}
    flat[f"s{devices.noise_index(devices.F_WHITE)}"] = WHITE * (1 + excess)
    return raw_point(**flat)


def test_white_just_inside_passes():
    devices.figures_of(kit.corner("tt"), KEY, [excess_raw(devices.FLAT_TOL * 0.99)] * 2)


@pytest.mark.parametrize("excess", [devices.FLAT_TOL * 1.01, 0.5])
def test_white_not_flat_fails(excess):
    with pytest.raises(devices.DevicesError, match="not white"):
        devices.figures_of(kit.corner("tt"), KEY, [excess_raw(excess)] * 2)


@pytest.mark.parametrize("freq", devices.F_FLICKER)
@pytest.mark.parametrize("below", [0.0, 1e-27])
def test_flicker_not_positive_fails(freq, below):
    """S_id at a fit frequency equal to or below the white level: no 1/f part to fit."""
    raw = raw_point(**{f"s{devices.noise_index(freq)}": WHITE + FLICK * 1e-6 ** 1.2 - below})
    with pytest.raises(devices.DevicesError, match="1/f part .* is not positive"):
        devices.figures_of(kit.corner("tt"), KEY, [raw, raw])


@pytest.mark.parametrize("change, words", [
    ({"vds": -0.4}, "the device's vds -0.4 V, not 0.4 V"),
    ({"vgs": 0.7}, "the device's vgs 0.7 V, applied 0.6 V"),
    ({"gm": -2e-4}, "gm -0.0002 is not positive"),
    ({"igac": -1.25e-7}, "igac -1.25e-07 is not positive"),
    ({"f12": 1.1e9}, "noise frequency 1.1e+09 Hz, expected 1e+09 Hz"),
])
def test_run_sense_checks_fail(change, words):
    with pytest.raises(devices.DevicesError) as err:
        devices.figures_of(kit.corner("tt"), KEY, [raw_point(), raw_point(**change)])
    assert words in str(err.value)


def test_points_need_a_whole_run():
    one = {f"p3_{name}": value for name, value in raw_point().items()}
    two = {f"p4_{name}": value for name, value in raw_point().items()}
    gap = {f"p6_{name}": value for name, value in raw_point().items()}
    assert len(devices.points({**one, **two}, KEY)) == 2
    with pytest.raises(devices.DevicesError, match="not one run of at least 2"):
        devices.points(one, KEY)
    with pytest.raises(devices.DevicesError, match="not one run of at least 2"):
        devices.points({**one, **two, **gap}, KEY)
    short = dict(two)
    del short["p4_capbd"]
    with pytest.raises(devices.DevicesError, match=r"point 4 lacks \['capbd'\]"):
        devices.points({**one, **short}, KEY)


# ---- the CLI's refusals ---------------------------------------------------------------------

@pytest.mark.parametrize("args, words", [
    (["--corner", "nocorner", "--out", "x.json"], "devices: no corner nocorner"),
    (["--device", "nodevice", "--out", "x.json"], "devices: no device nodevice"),
    (["--corner", "tt"], "devices: a run restricted by --corner or --device needs --out"),
])
def test_cli_refuses(tmp_path, args, words):
    done = cli(*[a if a != "x.json" else tmp_path / a for a in args])
    assert done.returncode == 1 and words in done.stdout, done.stdout + done.stderr
    assert not (tmp_path / "x.json").exists()


def test_cli_kit_error_exits_nonzero(tmp_path):
    """A kit that isn't there (the made-up nokit) is a KitError: exit 1 with its reason."""
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    out = tmp_path / "out.json"
    done = cli("--corner", "tt", "--device", KEY, "--out", out, "--work", tmp_path / "work", env=env)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "devices: no kit library" in done.stdout and "nokit" in done.stdout
    assert not out.exists()


# ---- the committed file, its regeneration, hand checks and second simulations -----------------

def test_committed_file_is_valid():
    data = devices.load(COMMITTED)
    assert COMMITTED.read_text().split("\n")[1].strip().startswith('"generated_by": "make devices')
    assert data["generated_by"] == devices.GENERATED_BY
    done = cli("--check", COMMITTED)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One run of tt / nfet_01v8_lvt_l0p35 into a temp file (about 2 s)."""
    tmp = tmp_path_factory.mktemp("devices")
    out = tmp / "devices_tt.json"
    done = cli("--corner", "tt", "--device", KEY, "--out", out, "--work", tmp / "work")
    assert done.returncode == 0, done.stdout + done.stderr
    return json.loads(out.read_text())["corners"]["tt"]["devices"][KEY]


def test_regeneration_matches_committed(fresh):
    committed = json.loads(COMMITTED.read_text())["corners"]["tt"]["devices"][KEY]
    assert set(fresh) == set(committed)
    for field, value in committed.items():
        if field in devices.ARRAYS:
            assert len(fresh[field]) == len(value), field
            for i, (a, b) in enumerate(zip(fresh[field], value)):
                assert a == approx(b, rel=1e-4), f"{field}[{i}]: {a} against the committed {b}"
        else:
            assert fresh[field] == value, field


def test_hand_gm_id_weak_inversion(fresh):
    """Lowest density at tt: 1/(2 UT) < gm/ID < 1/(n UT) with n = 1, UT = kT/q at 27 C."""
    ut = devices.BOLTZMANN * (27 + devices.KELVIN) / Q
    assert 1 / ut == approx(38.66, abs=0.01)
    assert fresh["id_a_per_um"][0] == approx(1e-8, rel=1e-3)
    assert 1 / (2 * ut) < fresh["gm_id_per_v"][0] < 1 / ut


def test_hand_gm_id_strong_inversion(fresh):
    """First point with V_GS - V_th >= 0.3 V: gm/ID within a factor 1.5 of 2/(V_GS - V_th)."""
    i = next(i for i, (vgs, vth) in enumerate(zip(fresh["vgs_v"], fresh["vth_v"])) if vgs - vth >= 0.3)
    square_law = 2 / (fresh["vgs_v"][i] - fresh["vth_v"][i])
    assert 1 / 1.5 < fresh["gm_id_per_v"][i] / square_law < 1.5, (i, fresh["gm_id_per_v"][i], square_law)


def test_cgg_ac_against_op(fresh):
    """Two paths to cgg: the ac gate current and the op's cgg plus its overlaps, within 2 %."""
    for i, (ac, op) in enumerate(zip(fresh["cgg_f_per_um"], fresh["cgg_op_f_per_um"])):
        assert ac == approx(op, rel=0.02), i


def test_cgd_op_against_ac(fresh):
    """Two paths to cgd: the op's |cgd| plus cgdo and the gate current with the drain driven, within 2 %."""
    for i, (op, ac) in enumerate(zip(fresh["cgd_f_per_um"], fresh["cgd_ac_f_per_um"])):
        assert op == approx(ac, rel=0.02), i


def test_hand_cdb(fresh):
    """capbd by hand from the kit's card for nfet_01v8_lvt (the bins of L 0.25 .. 0.5 um): only the
    gate-edge sidewall counts (no ad, pd): cjswgs = 1.795291232e-10 F/m (sw_func_nsd_pw_cj = 1 at tt),
    mjswgs = 0.8, pbswgs = 0.79644 V, no temperature terms (tcjswg = tpbswg = 0). Two fingers share one
    drain: its gate edge is nf x Weff = 2 x (5 - 2 x 0.026) um. V_DB = 0.4 V."""
    hand = 1.795291232e-10 * 2 * 4.948e-6 * (1 + 0.4 / 0.79644) ** -0.8 / 10
    assert hand == approx(1.2829e-16, rel=1e-3)
    for i, cdb in enumerate(fresh["cdb_f_per_um"]):
        assert cdb == approx(hand, rel=0.01), i


def second_run(deck, folder):
    return kit.figures(kit.run(deck, folder))


@pytest.mark.parametrize("corner", [c["name"] for c in kit.corners()])
def test_noise_chain_on_a_resistor(tmp_path, corner):
    """The noise chain of the benches (Hout on the drain source, onoise squared) on a 10 kOhm
    resistor at the corner's temperature gives 4 k T / R with devices' own k and T."""
    entry = kit.corner(corner)
    figures = second_run(f"noise chain on a resistor at {corner}\n" + kit.header(entry) + """
Vd d 0 dc 0.4 ac 1
R1 d 0 10k
Hout out 0 Vd 1
.control
noise v(out) vd lin 2 1e9 2e9
setplot previous
let s = onoise_spectrum[0]^2
print s
.endc
.end
""", tmp_path)
    hand = 4 * devices.BOLTZMANN * (entry["temp"] + devices.KELVIN) / 1e4
    assert figures["s"] == approx(hand, rel=1e-4)


def test_second_simulation_at_one_point(tmp_path):
    """At 1e-6 A/um of tt nfet_01v8_lvt_l0p35 in the committed file, a deck of its own:
    I_D from an op, gm and gds from finite steps of a dc sweep, and S_id at 20 kHz and 300 MHz
    (frequencies the fit did not use) against 4 k T gamma gm + gm^2 kf / (W L f^af)."""
    data = devices.load(COMMITTED)
    entry = data["corners"]["tt"]["devices"][KEY]
    i = min(range(len(entry["id_a_per_um"])), key=lambda i: abs(math.log(entry["id_a_per_um"][i] / 1e-6)))
    point = {field: entry[field][i] for field in devices.ARRAYS}
    w, l = entry["w_um"], entry["l_um"]
    vgs = point["vgs_v"]
    figures = second_run(f"second simulation of one devices.json point\n" + kit.header(kit.corner("tt")) + f"""
Vd d 0 dc 0.4
Vs s 0 dc 0
Vb b 0 dc 0
Vg g 0 dc {vgs!r} ac 1
Hout out 0 Vd 1
X1 d g s b sky130_fd_pr__nfet_01v8_lvt w={w:g} l={l:g} nf=2
.control
op
let id0 = abs(i(vd))
print id0
noise v(out) vg lin 2 2e4 4e4
setplot previous
let s20k = onoise_spectrum[0]^2
print s20k
noise v(out) vg lin 2 3e8 6e8
setplot previous
let s300m = onoise_spectrum[0]^2
print s300m
dc vg {vgs - 0.001!r} {vgs + 0.001!r} 0.001
let gmfd = (abs(i(vd)[2]) - abs(i(vd)[0]))/0.002
print gmfd
dc vd 0.395 0.405 0.005
let gdsfd = (abs(i(vd)[2]) - abs(i(vd)[0]))/0.01
print gdsfd
.endc
.end
""", tmp_path)
    gm = point["gm_id_per_v"] * point["id_a_per_um"] * w
    white = 4 * devices.BOLTZMANN * (27 + devices.KELVIN) * point["gamma"] * gm
    flicker = gm ** 2 * point["kf_v2_um2"] / (w * l * 2e4 ** point["af"])
    assert figures["id0"] / w == approx(point["id_a_per_um"], rel=1e-3)
    assert figures["gmfd"] == approx(gm, rel=0.01)
    assert figures["gdsfd"] == approx(point["gds_s_per_um"] * w, rel=0.02)
    assert figures["s300m"] == approx(white, rel=0.01)
    assert flicker > white / 2, "20 kHz must weigh both parts"
    assert figures["s20k"] == approx(white + flicker, rel=0.02)


LONG = "pfet_01v8_lvt_l8"


def long_raw(excess, at_1ghz=1.0):
    """A long device's point: S_id flat over 1e6 .. 1e8 Hz but raised by `excess` at 10 MHz; S_id at
    1 GHz `at_1ghz` times the white level (it rises there for a long device)."""
    f_white, band = devices.white_band(LONG)
    flat = {f"s{devices.noise_index(f)}": WHITE for f in band}
    flat[f"s{devices.noise_index(f_white)}"] = WHITE * (1 + excess)
    flat[f"s{devices.noise_index(1e9)}"] = WHITE * at_1ghz
    return raw_point(**flat)


def test_long_device_reads_white_at_10_mhz():
    """The pfets at L 4 and 8 um and the nfet at L 16 um read their white part at 10 MHz, against
    1e6 .. 1e8 Hz: a rise of half at 1 GHz (as the kit's long pfet shows) does not count, and
    f_white_hz says 1e7."""
    assert devices.white_band(LONG)[0] == 1e7 and devices.white_band(KEY)[0] == devices.F_WHITE
    assert devices.white_band("nfet_01v8_lvt_l16")[0] == 1e7
    entry, _ = devices.figures_of(kit.corner("tt"), LONG, [long_raw(devices.FLAT_TOL * 0.99, at_1ghz=1.5)] * 2)
    assert entry["f_white_hz"] == 1e7


def test_long_device_not_flat_fails():
    with pytest.raises(devices.DevicesError, match="S_id at 1e\\+07 Hz .* not white"):
        devices.figures_of(kit.corner("tt"), LONG, [long_raw(devices.FLAT_TOL * 1.01)] * 2)
