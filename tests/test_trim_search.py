"""Tests of benches/trim_search.inc, the shared trim search, in ngspice."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INC = ROOT / "benches" / "trim_search.inc"

DECK = """* stand-in for fuku_channel: the trim search's test
.param trim_code=0 q_fc=100
.param tau_ns={{trim_code==0 ? {t0} : trim_code==1 ? {t1} : trim_code==2 ? {t2} : {t3}}}
iq 0 a pulse(0 {{q_fc*1e-6}} 10n 10p 10p 990p 1)
ca a 0 1p
ra a 0 {{tau_ns*1e3}}
eb b c a 0 1
rb b out {{tau_ns*1e3}}
cb out c 1p
voff c 0 {off}
.include {inc}
.end
"""


def run(tmp_path, taus, off=0):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the search cannot be tested")
    t0, t1, t2, t3 = taus
    (tmp_path / "deck.sp").write_text(DECK.format(t0=t0, t1=t1, t2=t2, t3=t3, off=off, inc=INC))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                          "SPICE_USERINIT_DIR": str(tmp_path)})
    return done.returncode, done.stdout + done.stderr


def search(tmp_path, taus, off=0):
    """(the code kept, {code: peak ns} of the codes run)"""
    rc, out = run(tmp_path, taus, off)
    assert rc == 0, out[-2000:]
    codes = re.findall(r"^trim_code = (\S+)$", out, re.M)
    peaks = {int(c): float(x) for c, x in re.findall(r"^trim_peak_ns_(\d) = (\S+)$", out, re.M)}
    skipped = re.findall(r"^trim_skipped = (\S+)$", out, re.M)
    assert len(codes) == 1 and len(skipped) == 1, out[-2000:]
    return int(float(codes[0])), peaks


def test_peaks_follow_tau(tmp_path):
    """The stand-in, t exp(-t/tau) of a 1 ns pulse, peaks tau + 0.5 ns after it."""
    _, peaks = search(tmp_path, (48, 90, 90, 90))
    assert [peaks[c] for c in range(4)] == pytest.approx([48.5, 90.5, 90.5, 90.5], abs=0.3)


@pytest.mark.parametrize("taus, ran", [
    ((70, 52, 45, 38), [1, 2]),         # 50 ns between codes 1 and 2
    ((38, 45, 52, 70), [1, 2]),         # the same, rising with the code
    ((70, 60, 55, 38), [1, 2, 3]),      # both above: code 2 is nearer, so 3 runs
    ((38, 45, 47, 70), [1, 2, 3]),      # both below, rising: 3 runs
    ((52, 45, 38, 30), [1, 2, 0]),      # both below, falling: 0 runs
    ((48, 90, 90, 90), [1, 2, 0, 3]),   # equal peaks: every code
])
def test_codes_run(tmp_path, taus, ran):
    assert sorted(search(tmp_path, taus)[1]) == sorted(ran)


@pytest.mark.parametrize("taus, code", [
    ((70, 52, 45, 38), 1),        # falling with the code, as the trim does: 52 is nearest
    ((38, 45, 52, 70), 2),        # the same values in the other order
    ((30, 35, 38, 55), 3),        # the last code
    ((48, 90, 90, 90), 0),        # the first code
])
def test_nearest_code(tmp_path, taus, code):
    assert search(tmp_path, taus)[0] == code


@pytest.mark.xfail(strict=True, reason="a known miss: the search takes the peak to move one way "
                   "with the code, and a trim whose peaks do not keeps a code further from 50 ns")
def test_peaks_not_monotonic(tmp_path):
    assert search(tmp_path, (60, 45, 70, 50))[0] == 3


def test_just_past_a_tie(tmp_path):
    """Peaks 0.5 ns after tau: 45.3 and 54.5 ns are 4.7 and 4.5 ns from 50 ns, so code 1 wins;
    45.7 and 54.5 (4.3 and 4.5 ns): code 0."""
    assert search(tmp_path, (44.8, 54.0, 90, 90))[0] == 1
    assert search(tmp_path, (45.2, 54.0, 90, 90))[0] == 0


@pytest.mark.parametrize("off", [1.29, 0.01])
def test_baseline_inside(tmp_path, off):
    assert search(tmp_path, (70, 52, 45, 38), off)[0] == 1


@pytest.mark.parametrize("off", [1.31, -0.01])
def test_every_code_outside_stops(tmp_path, off):
    """Spurious operating points at every code: the deck exits 1, with no trim_code."""
    rc, out = run(tmp_path, (70, 52, 45, 38), off)
    assert rc == 1
    assert out.count("skipped, its output at") == 4
    assert "every code has a spurious operating point" in out
    assert not re.search(r"^trim_code = ", out, re.M)


@pytest.mark.parametrize("off, code", [("{trim_code==1 ? 1.31 : 0}", 2),   # the best code skipped
                                       ("{trim_code==2 ? -0.01 : 0}", 1)])  # another code skipped
def test_one_code_outside_is_skipped(tmp_path, off, code):
    rc, out = run(tmp_path, (70, 52, 49, 38), off)
    assert rc == 0, out[-2000:]
    assert re.findall(r"^trim_code = (\S+)$", out, re.M) == [str(code)]
    assert re.findall(r"^trim_skipped = (\S+)$", out, re.M) == ["1"]
