"""Tests of analysis/edges.py, the d_cosim check: sample's edges in ngspice against Icarus.

The clock is 100 ns, so the tolerance is 10 ns. The logs are written here, in the form that
benches/seq_cosim.sp (ngspice) and rtl/tb_seq_replay.v (Icarus) print.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from analysis.edges import EdgeError, compare, main, parse  # noqa: E402

PERIOD = 100.0
ICARUS = [("rise", 350.0), ("fall", 2350.0), ("rise", 20350.0), ("fall", 20870.0)]


def log(edges, count=None, extra=""):
    lines = ["ngspice-45 done", "No. of Data Rows : 175008"]
    lines.append(f"edges = {len(edges) if count is None else count}")
    for k, (d, t) in enumerate(edges, 1):
        lines.append(f"{d}_{k} = {t!r}")
    return "\n".join(lines) + "\n" + extra


def shifted(by, at=None):
    return [(d, t + by) if at is None or k == at else (d, t) for k, (d, t) in enumerate(ICARUS)]


def failure(spice, icarus=ICARUS):
    return compare(spice, icarus, PERIOD)[2]


def test_the_same_edges_pass():
    rows, worst, fail = compare(shifted(3.2), ICARUS, PERIOD)
    assert fail is None
    assert len(rows) == 4
    assert worst[4] == pytest.approx(3.2)


def test_an_edge_one_clock_late_fails():
    assert "past 10 ns" in failure(shifted(100.0, at=2))


def test_every_edge_one_clock_late_fails():
    assert "edge 1" in failure(shifted(100.0))


def test_just_within_and_just_past_the_tolerance():
    assert failure(shifted(9.99, at=1)) is None
    assert "edge 2" in failure(shifted(10.01, at=1))
    assert failure(shifted(-9.99, at=3)) is None
    assert "edge 4" in failure(shifted(-10.01, at=3))


def test_a_missing_edge_fails_on_either_side():
    assert "missing in ngspice" in failure(ICARUS[:3])
    assert "missing in Icarus" in compare(ICARUS, ICARUS[:3], PERIOD)[2]


def test_a_swapped_edge_fails():
    spice = [("fall", 350.0)] + ICARUS[1:]
    assert "fall in ngspice, rise in Icarus" in failure(spice)


@pytest.mark.parametrize("devs", [(3.0, -7.0), (-7.0, 3.0)])
def test_worst_is_the_largest_deviation_in_either_order(devs):
    spice = [(d, t + devs[k % 2]) for k, (d, t) in enumerate(ICARUS)]
    worst = compare(spice, ICARUS, PERIOD)[1]
    assert worst[4] == pytest.approx(-7.0)


def test_parse_reads_a_log():
    assert parse(log(ICARUS), "x") == ICARUS


@pytest.mark.parametrize("text, says", [
    (log(ICARUS, extra="rise_5 = abc\n"), "not a number"),
    (log(ICARUS, extra="rise_x = 5\n"), "cannot read"),
    (log(ICARUS, extra="edges = 4\n"), "a second count"),
    (log(ICARUS, count=5), "missing [5]"),
    (log(ICARUS, count=3), "beyond it [4]"),
    (log(ICARUS, count="2.5"), "not a count"),
    (log(ICARUS).replace("edges = 4\n", ""), "no 'edges = N' line"),
    (log([], count=0), "no edge of sample"),
    (log(ICARUS, extra="rise_2 = 7.0\n"), "edge 2 again"),
    (log([("rise", 350.0), ("fall", 200.0)]), "comes before"),
    (log(ICARUS, extra="Error: measure  tk  when(WHEN) : out of interval\n"), "the run says"),
    (log(ICARUS, extra=" meas tran tk when v(sample)=0.6 cross=5 failed!\n"), "the run says"),
    (log(ICARUS, extra="FATAL: rtl/tb_seq_replay.v:60: no +stim=FILE\n"), "the run says"),
    (log(ICARUS, extra="rise_5 = nan\n"), "not finite"),
    (log(ICARUS, count="inf"), "not finite"),
])
def test_a_garbled_log_fails(text, says):
    with pytest.raises(EdgeError) as e:
        parse(text, "x")
    assert says in str(e.value)


def test_a_bad_period_fails():
    with pytest.raises(EdgeError):
        compare(ICARUS, ICARUS, 0.0)


def test_main_passes_and_fails(tmp_path, capsys):
    spice = tmp_path / "ngspice.out"
    icarus = tmp_path / "icarus.out"
    icarus.write_text(log(ICARUS))
    spice.write_text(log(shifted(3.2)))
    args = ["--spice", str(spice), "--icarus", str(icarus), "--period-ns", "100"]
    assert main(args) == 0
    out = capsys.readouterr().out
    assert "worst_dev_ns = 3.20" in out and out.rstrip().endswith("edges: PASS")
    spice.write_text(log(shifted(100.0, at=3)))
    assert main(args) == 1
    assert "edges: FAIL: edge 4" in capsys.readouterr().out


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    icarus = tmp_path / "icarus.out"
    icarus.write_text(log(ICARUS))
    args = ["--spice", str(tmp_path / "none.out"), "--icarus", str(icarus), "--period-ns", "100"]
    assert main(args) == 1
    assert "cannot read" in capsys.readouterr().out
