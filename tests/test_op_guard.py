"""The spurious-operating-point guard of the rebalance loop's decks, run in ngspice on a stand-in."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["leakage", "leak_linearity", "veto_tail", "baseline", "hold_droop"]
GUARD = re.compile(r"^([ \t]*)let op_ok = 0\n.*?^\1if op_ok < 0\.5\n.*?^\1end\n", re.M | re.S)

STAND_IN = """* stand-in for fuku_channel: the operating-point guard
.subckt dut p
vc csa_out 0 {csa}
r1 p csa_out 1k
.ends
xdut a dut
vo {node} 0 {out}
.control
{analysis}
{guard}echo "guard passed"
.endc
.end
"""


def guard_of(deck):
    found = GUARD.findall((ROOT / "benches" / f"{deck}.sp").read_text())
    text = GUARD.search((ROOT / "benches" / f"{deck}.sp").read_text())
    assert len(found) == 1 and text, f"benches/{deck}.sp: not one guard"
    return "\n".join(line.strip() for line in text.group(0).splitlines()) + "\n"


def run(tmp_path, guard, out, csa, analysis="tran 1n 2n", node="out"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the guard cannot be tested")
    (tmp_path / "deck.sp").write_text(STAND_IN.format(guard=guard, out=out, csa=csa, analysis=analysis, node=node))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                                          "SPICE_USERINIT_DIR": str(tmp_path)})
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("deck", DECKS)
def test_one_guard_the_same_in_every_deck(deck):
    # baseline runs op, where a vector is a scalar and takes no index
    same = guard_of(deck).replace(deck, "NAME").replace("[0]", "")
    assert same == guard_of("leakage").replace("leakage", "NAME").replace("[0]", "")


@pytest.mark.parametrize("out, csa, passes", [
    (0.5, 0.9, True), (1.29, 0.31, True), (0.01, 1.19, True),
    (1.31, 0.9, False), (-0.01, 0.9, False), (0.5, 0.29, False), (0.5, 1.21, False),
    (1.385, 0.15, False),    # the spurious point of hold_droop at ff, temperature-true resistors
])
def test_guard_just_inside_and_past_each_limit(tmp_path, out, csa, passes):
    rc, text = run(tmp_path, guard_of("hold_droop"), out, csa)
    assert ("guard passed" in text) == passes, text[-1500:]
    assert (rc == 0) == passes
    if not passes:
        assert "hold_droop: a spurious operating point" in text


@pytest.mark.parametrize("out, csa, passes", [(0.5, 0.9, True), (0.5, 0.29, False), (1.31, 0.9, False)])
def test_guard_after_op(tmp_path, out, csa, passes):
    rc, text = run(tmp_path, guard_of("baseline"), out, csa, analysis="op")
    assert ("guard passed" in text) == passes and (rc == 0) == passes, text[-1500:]


def test_guard_fails_without_the_output(tmp_path):
    """No vector out to read: the guard must stop the deck, not pass it."""
    rc, text = run(tmp_path, guard_of("hold_droop"), 0.5, 0.9, node="elsewhere")
    assert rc == 1 and "guard passed" not in text
