"""Tests of analysis/pulse.py, the post of the bench `pulse` (rise, peaking time, gain at 100 fC).

The waveforms are built here, at a 0.1 ns step from 0 to 150 ns, t0 = 10 ns, and written in the
form ngspice's wrdata gives (wr_singlescale, wr_vecnames, 8 digits).
Known answers: a CR-RC pulse b + A (t'/tau) exp(1 - t'/tau) peaks at t' = tau with height A.
A linear ramp over 5 ns has a 10-90 % time of 0.8 * 5 = 4.0 ns.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.pulse import baseline, main, peak, read_wave, rise_10_90, step  # noqa: E402

NS = 1e-9
T0 = 10 / 1e9
END = 150 / 1e9
T = np.arange(1501) / 1e10           # 0 .. 150 ns, 0.1 ns step
OUT_B, CSA_B = 0.48, 0.862           # V


def crrc(tau_ns=50.0, a=0.14, b=OUT_B, t=T):
    x = np.clip(t - T0, 0.0, None) / (tau_ns * NS)
    return b + a * x * np.exp(1.0 - x)


def ramp(size, start_ns=1.0, stop_ns=6.0, b=CSA_B, t=T):
    """b, then a linear change of -size (a fall for size > 0) from t0 + start to t0 + stop."""
    frac = np.clip((t - T0 - start_ns * NS) / ((stop_ns - start_ns) * NS), 0.0, 1.0)
    return b - size * frac


def tri(at_ns, half_ns, height, t=T):
    """A triangle of the given height centred at t0 + at_ns."""
    return height * np.clip(1.0 - np.abs(t - T0 - at_ns * NS) / (half_ns * NS), 0.0, None)


def csa():
    """The CSA output: a 3 mV kick up during the pulse, then a 110 mV fall over 5 ns."""
    return ramp(0.110) + tri(0.5, 0.5, 3e-3)


def wrdata(out=None, csa_v=None, t=T):
    out = crrc() if out is None else out
    csa_v = csa() if csa_v is None else csa_v
    rows = "".join(f" {a:.7e}  {b:.7e}  {c:.7e} \n" for a, b, c in zip(t, out, csa_v))
    return " time           v(out)         v(xdut.csa_out)\n" + rows


GOOD = wrdata()


def run(tmp_path, capsys, text=GOOD, args=()):
    (tmp_path / "pulse.txt").write_text(text)
    code = main(["--dir", str(tmp_path), *args])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    rows = [line.split(" = ") for line in out.splitlines()]
    return [name for name, _ in rows], {name: float(v) for name, v in rows}


def refused(code, out, err):
    return code == 1 and out == "" and len(err.splitlines()) == 1 and err.startswith("pulse: ")


# --- known answers ------------------------------------------------------------

@pytest.mark.parametrize("tau_ns", [50.0, 50.03, 50.05, 47.31])
def test_crrc_peaks_at_tau_with_height_a(tau_ns):
    t_peak, v_peak = peak(T, crrc(tau_ns), T0, END)
    assert abs(t_peak - tau_ns * NS) < 0.05 * NS
    assert v_peak == pytest.approx(OUT_B + 0.14, abs=1e-6)


def test_ramp_over_5_ns_rises_in_4_ns():
    assert rise_10_90(T, ramp(0.110), T0, END) == pytest.approx(4.0 * NS, abs=1e-6 * NS)
    assert rise_10_90(T, csa(), T0, END) == pytest.approx(4.0 * NS, abs=1e-6 * NS)


def test_rising_ramp_with_sense_plus_1():
    assert rise_10_90(T, ramp(-0.05), T0, END, sense=1) == pytest.approx(4.0 * NS, abs=1e-6 * NS)


def test_step_of_the_csa_output():
    base, low, size = step(T, csa(), T0, END)
    assert (base, low, size) == pytest.approx((CSA_B, CSA_B - 0.110, 0.110), abs=1e-12)


def test_main_prints_five_figures(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 0, err
    names, got = figures(out)
    assert names == ["rise_ns", "peak_ns", "gain_mv_fc", "out_baseline_v", "csa_step_mv"]
    assert got["rise_ns"] == pytest.approx(4.0, abs=1e-4)
    assert got["peak_ns"] == pytest.approx(50.0, abs=0.05)
    assert got["gain_mv_fc"] == pytest.approx(1.4, rel=1e-4)       # 140 mV / 100 fC
    assert got["out_baseline_v"] == pytest.approx(OUT_B, abs=1e-7)
    assert got["csa_step_mv"] == pytest.approx(110.0, rel=1e-5)


def test_main_gain_follows_charge_and_t0(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, args=["--charge-fc", "50"])
    assert code == 0, err
    assert figures(out)[1]["gain_mv_fc"] == pytest.approx(2.8, rel=1e-4)
    code, out, err = run(tmp_path, capsys, args=["--t0-ns", "8"])    # t0 2 ns early
    assert code == 0, err
    assert figures(out)[1]["peak_ns"] == pytest.approx(52.0, abs=0.05)
    code, out, err = run(tmp_path, capsys, args=["--t0-ns", "12"])   # late: the step has begun
    assert refused(code, out, err) and "no crossing of 10 %" in err


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "pulse.txt").write_text(GOOD)
    r = subprocess.run([sys.executable, "-m", "analysis.pulse"], cwd=ROOT, capture_output=True,
                       text=True, check=False, env={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert r.stdout.splitlines()[0].startswith("rise_ns = 4")


def test_dir_overrides_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "none"))
    code, _, err = run(tmp_path, capsys)
    assert code == 0, err


# --- just past each limit -------------------------------------------------------

def test_peak_on_the_windows_last_sample_fails():
    # tau = 50 ns: the greatest sample is at 60.0 ns.
    with pytest.raises(ValueError, match="last"):
        peak(T, crrc(), T0, 60.05 * NS)
    t_peak, _ = peak(T, crrc(), T0, 60.15 * NS)         # one sample before the last
    assert t_peak == pytest.approx(50.0 * NS, abs=0.05 * NS)


def test_peak_on_the_windows_first_sample_fails():
    with pytest.raises(ValueError, match="first"):
        peak(T, ramp(0.110), T0, END)


def test_peak_past_the_end_of_data_fails(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, args=["--end-ns", "150.1"])
    assert refused(code, out, err) and "before the window's end" in err


@pytest.mark.parametrize("size_mv, ok", [(0.99, False), (1.01, True)])
def test_step_of_1_mv(size_mv, ok):
    v = ramp(size_mv * 1e-3)
    if ok:
        assert step(T, v, T0, END)[2] == pytest.approx(size_mv * 1e-3, rel=1e-9)
        assert rise_10_90(T, v, T0, END) == pytest.approx(4.0 * NS, abs=1e-6 * NS)
    else:
        with pytest.raises(ValueError, match="at least 1 mV"):
            rise_10_90(T, v, T0, END)


@pytest.mark.parametrize("times_ns, ok", [
    ([0.0, 4.99, 6.0, 8.0, 10.0, 11.0], False),        # 2 samples in [5, 10) ns
    ([0.0, 4.99, 5.0, 8.0, 9.99, 10.0], True),         # 3: 5.0 is in, 10.0 is out
])
def test_baseline_needs_3_samples(times_ns, ok):
    t = np.array(times_ns) / 1e9
    v = np.where(t < T0, 0.5, 0.9)
    v[0] = 0.0                                          # before the window: not counted
    if ok:
        assert baseline(t, v, T0) == pytest.approx(0.5, abs=1e-15)
    else:
        with pytest.raises(ValueError, match="2 samples"):
            baseline(t, v, T0)


# --- the greater or lesser, in both orders ----------------------------------------

@pytest.mark.parametrize("first, second", [(0.14, 0.10), (0.10, 0.14)])
def test_peak_picks_the_larger_bump(first, second):
    v = OUT_B + tri(30.0, 10.0, first) + tri(80.0, 10.0, second)
    t_peak, v_peak = peak(T, v, T0, END)
    assert t_peak == pytest.approx((30.0 if first > second else 80.0) * NS, abs=0.05 * NS)
    assert v_peak == pytest.approx(OUT_B + 0.14, abs=1e-6)


@pytest.mark.parametrize("first, second", [(5e-3, 2e-3), (2e-3, 5e-3)])
def test_step_picks_the_deeper_dip(first, second):
    v = CSA_B - tri(5.0, 4.0, first) - tri(45.0, 4.0, second)
    base, low, size = step(T, v, T0, END)
    assert (low, size) == pytest.approx((CSA_B - 5e-3, 5e-3), abs=1e-12)


def test_rise_of_the_deeper_dip_first():
    v = CSA_B - tri(5.0, 4.0, 5e-3) - tri(45.0, 4.0, 2e-3)
    assert rise_10_90(T, v, T0, END) == pytest.approx(0.8 * 4.0 * NS, abs=1e-6 * NS)


@pytest.mark.xfail(strict=True, reason="listed miss: rise_10_90 takes the first 10 % crossing "
                   "after t0, so a dip past 10 % of the step that comes back before the step "
                   "starts the clock early (3.2 ns here reads 42.6 ns)")
def test_rise_skips_an_early_dip():
    v = CSA_B - tri(5.0, 4.0, 2e-3) - tri(45.0, 4.0, 5e-3)
    assert rise_10_90(T, v, T0, END) == pytest.approx(0.8 * 4.0 * NS, abs=1e-6 * NS)


# --- sense ----------------------------------------------------------------------

def test_rising_csa_step_with_sense_minus_1_fails():
    with pytest.raises(ValueError, match="at least 1 mV"):
        rise_10_90(T, ramp(-0.110), T0, END, sense=-1)
    dip_then_rise = ramp(-0.110) - tri(0.5, 0.5, 3e-3)
    with pytest.raises(ValueError, match="wrong sense"):
        rise_10_90(T, dip_then_rise, T0, END, sense=-1)


def test_falling_csa_step_with_sense_plus_1_fails():
    with pytest.raises(ValueError, match="wrong sense"):
        rise_10_90(T, csa(), T0, END, sense=1)


@pytest.mark.parametrize("which", ["csa", "out"])
def test_main_refuses_a_swapped_sense(tmp_path, capsys, which):
    text = (wrdata(csa_v=2 * CSA_B - csa()) if which == "csa"
            else wrdata(out=2 * OUT_B - crrc()))
    assert refused(*run(tmp_path, capsys, text))


# --- garbled or missing input ------------------------------------------------------

LINES = GOOD.splitlines(keepends=True)


def with_row(k, row):
    return "".join(LINES[:k] + [row] + LINES[k + 1:])


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("".join(LINES[1:]), "no header"),
    (GOOD.replace("v(xdut.csa_out)", "v(xdut.csa)", 1), "no column v(xdut.csa_out)"),
    (GOOD.replace(" time ", " t ", 1), "no column time"),
    (GOOD.replace("v(out)", "v(xdut.csa_out)", 1), "named twice"),
    (with_row(5, " 4.0000000e-10  abc  8.62e-01 \n"), "not a number"),
    (with_row(5, " 4.0000000e-10  4.8e-01x  8.62e-01 \n"), "not a number"),
    (with_row(5, " 4.0000000e-10  nan  8.62e-01 \n"), "not finite"),
    (with_row(5, " 4.0000000e-10  4.8e-01  inf \n"), "not finite"),
    (with_row(5, " 4.0000000e-10  -inf  8.62e-01 \n"), "not finite"),
    (with_row(5, " 4.0000000e-10  4.8e-01 \n"), "2 fields"),
    (with_row(5, " 4.0000000e-10  4.8e-01  8.62e-01  1.0 \n"), "4 fields"),
    (with_row(5, " 3.0000000e-10  4.8e-01  8.62e-01 \n"), "not after"),     # a repeated time
    (with_row(5, " 2.0000000e-10  4.8e-01  8.62e-01 \n"), "not after"),     # going back
    ("".join(LINES[:10]), "9 rows"),
])
def test_garbled_wave_fails(text, says):
    with pytest.raises(ValueError, match=says.replace("(", r"\(").replace(")", r"\)")):
        read_wave(text)


def test_ten_rows_read():
    assert len(read_wave("".join(LINES[:11]))["time"]) == 10


@pytest.mark.parametrize("text", ["", "".join(LINES[1:]), with_row(7, " 6.0e-10 nan 0.8\n")])
def test_main_refuses_a_garbled_file(tmp_path, capsys, text):
    assert refused(*run(tmp_path, capsys, text))


def test_main_refuses_a_missing_file(tmp_path, capsys):
    code, out, err = main(["--dir", str(tmp_path)]), *capsys.readouterr()
    assert refused(code, out, err) and "cannot read" in err


def test_main_refuses_no_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = main([]), *capsys.readouterr()
    assert refused(code, out, err) and "no --dir and no SIGNOFF_DIR" in err


@pytest.mark.parametrize("args", [["--t0-ns", "ten"], ["--t0-ns", "nan"], ["--end-ns", "5"],
                                  ["--charge-fc", "0"], ["--bogus"]])
def test_main_refuses_bad_options(tmp_path, capsys, args):
    assert refused(*run(tmp_path, capsys, args=args))


# --- --may-fail: the figures a faulted run may miss (DR-5) ------------------------------------

def test_may_fail_peak_keeps_the_gain(tmp_path, capsys):
    """An output still rising at the window's end has no peak: with peak_ns in --may-fail the
    gain comes from the window's greatest sample, and the other figures are printed."""
    rising = OUT_B + 0.14 * np.clip(T - T0, 0.0, None) / (END - T0)
    code, out, err = run(tmp_path, capsys, wrdata(out=rising), args=["--may-fail", "rise_ns,peak_ns"])
    names, values = figures(out)
    assert code == 0 and names == ["rise_ns", "gain_mv_fc", "out_baseline_v", "csa_step_mv"]
    assert values["gain_mv_fc"] == pytest.approx(1.4, rel=1e-4)
    assert "peak_ns not measured" in err


def test_a_missed_figure_not_in_may_fail_voids_the_run(tmp_path, capsys):
    rising = OUT_B + 0.14 * np.clip(T - T0, 0.0, None) / (END - T0)
    assert refused(*run(tmp_path, capsys, wrdata(out=rising), args=["--may-fail", "rise_ns"]))


def test_may_fail_rise_with_a_flat_csa(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, wrdata(csa_v=np.full_like(T, CSA_B)),
                         args=["--may-fail", "rise_ns,csa_step_mv"])
    names, _ = figures(out)
    assert code == 0 and names == ["peak_ns", "gain_mv_fc", "out_baseline_v"]
    assert "rise_ns not measured" in err and "csa_step_mv not measured" in err


def test_may_fail_names_only_figures(tmp_path, capsys):
    assert refused(*run(tmp_path, capsys, args=["--may-fail", "rise_ns,bogus"]))


def test_may_fail_changes_nothing_on_a_good_run(tmp_path, capsys):
    a = run(tmp_path, capsys)
    b = run(tmp_path, capsys, args=["--may-fail", "rise_ns,peak_ns"])
    assert a == b and a[0] == 0


# --- the CSA block alone (--csa) ----------------------------------------------

def csa_wrdata(csa_v=None, t=T):
    csa_v = csa() if csa_v is None else csa_v
    return " time           v(csa_out)\n" + "".join(f" {a:.7e}  {b:.7e} \n" for a, b in zip(t, csa_v))


def run_csa(tmp_path, capsys, text, args=()):
    (tmp_path / "csa.txt").write_text(text)
    code = main(["--dir", str(tmp_path), "--csa", *args])
    out, err = capsys.readouterr()
    return code, out, err


def test_csa_prints_its_three_figures(tmp_path, capsys):
    code, out, err = run_csa(tmp_path, capsys, csa_wrdata(), ["--charge-fc", "50"])
    assert code == 0, err
    names, got = figures(out)
    assert names == ["rise_ns", "csa_step_mv", "csa_gain_mv_fc"]
    assert got["rise_ns"] == pytest.approx(4.0, abs=1e-4)
    assert got["csa_step_mv"] == pytest.approx(110.0, rel=1e-5)
    assert got["csa_gain_mv_fc"] == pytest.approx(2.2, rel=1e-5)      # 110 mV / 50 fC


def test_csa_rising_step_fails(tmp_path, capsys):
    assert refused(*run_csa(tmp_path, capsys, csa_wrdata(2 * CSA_B - csa())))


@pytest.mark.parametrize("text", ["", csa_wrdata().replace("v(csa_out)", "v(out)"),
                                  csa_wrdata().replace("e-01", "e-0x", 1)])
def test_csa_garbled_or_wrong_column_fails(tmp_path, capsys, text):
    assert refused(*run_csa(tmp_path, capsys, text))


def test_csa_missing_file_fails(tmp_path, capsys):
    code = main(["--dir", str(tmp_path), "--csa"])
    out, err = capsys.readouterr()
    assert refused(code, out, err)


def test_csa_refuses_may_fail(tmp_path, capsys):
    assert refused(*run_csa(tmp_path, capsys, csa_wrdata(), ["--may-fail", "rise_ns"]))
