# tests/test_guardring.py: the input guard-ring rule on GDS drawn here and on one Magic wrote.

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from checks import guardring  # noqa: E402

STEP = 5
WIDTH = 500
CLEAR = 1000
DEVICE = db.Box(0, -200, 2000, 1200)
RINGED = "fuku_ringed_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40"


def run(capsys, *args):
    code = guardring.main([str(arg) for arg in args])
    return code, capsys.readouterr().out


def failed(capsys, *args):
    """The output of a run that must exit 1."""
    code, out = run(capsys, *args)
    assert code == 1, out
    return out


def device_cell(layout):
    cell = layout.create_cell("dev")
    cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(900, -200, 1100, 1200))
    return cell


def place(parent, child, name="csa_in", trans=db.Trans()):
    inst = parent.insert(db.CellInstArray(child.cell_index(), trans))
    if name is not None:
        inst.set_property(61, name)
    return inst


def sides(opening, width, gap=0):
    outer = opening.enlarged(width, width)
    yield db.Box(outer.left, outer.bottom, outer.right, opening.bottom)
    yield db.Box(outer.left, opening.top, outer.right, outer.top)
    yield db.Box(outer.left, opening.bottom, opening.left, opening.top)
    # a gap cuts the right side across its width
    if gap:
        middle = opening.center().y
        yield db.Box(opening.right, opening.bottom, outer.right, middle)
        yield db.Box(opening.right, middle + gap, outer.right, opening.top)
    else:
        yield db.Box(opening.right, opening.bottom, outer.right, opening.top)


def ring(layout, cell, opening, gap=(), label="vss", label_layer=(68, 5), mcon=True):
    for layer in [(65, 44), (67, 20), (68, 20)]:
        for box in sides(opening, WIDTH, STEP if layer in gap else 0):
            cell.shapes(layout.layer(*layer)).insert(box)

    # contacts along the bottom side
    y = opening.bottom - WIDTH // 2
    cuts = [(66, 44), (67, 44)] if mcon else [(66, 44)]
    for x in range(opening.left, opening.right, 500):
        for layer in cuts:
            cell.shapes(layout.layer(*layer)).insert(db.Box(x, y - 85, x + 170, y + 85))

    if label_layer[0] == 69:
        cell.shapes(layout.layer(68, 44)).insert(db.Box(opening.left, y - 75, opening.left + 150, y + 75))
        cell.shapes(layout.layer(69, 20)).insert(db.Box(opening.left - 100, y - 200, opening.left + 400, y + 200))
        position = db.Trans(opening.left + 75, y)
    else:
        position = db.Trans(opening.center().x, y)
    if label is not None:
        cell.shapes(layout.layer(*label_layer)).insert(db.Text(label, position))


def block(path, opening=None, names=("csa_in",), **options):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fuku_csa")
    device = device_cell(layout)
    for index, name in enumerate(names):
        place(top, device, name, db.Trans(index * 20000, 0))
    ring(layout, top, opening or DEVICE.enlarged(CLEAR, CLEAR), **options)
    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    return tmp_path / "fuku_csa.gds"


# drawn ring
def test_drawn_ring_passes(capsys, gds):
    code, out = run(capsys, block(gds))
    assert code == 0
    assert out == f"guardring: {gds}: csa_in at (0.000,-0.200)-(2.000,1.200) um inside a closed ring on vss: pass\n"


def test_one_step_clear_passes(capsys, gds):
    code, out = run(capsys, block(gds, opening=DEVICE.enlarged(STEP, STEP)))
    assert code == 0, out


@pytest.mark.parametrize("layers", [[(65, 44), (67, 20), (68, 20)], [(65, 44)], [(67, 20)], [(68, 20)]],
                         ids=["all", "tap", "li1", "met1"])
def test_gap_of_one_step_fails(capsys, gds, layers):
    out = failed(capsys, block(gds, gap=layers))
    assert "FAIL: no closed ring: no tap under li1 and met1 closes around an opening" in out


def test_touching_the_opening_fails(capsys, gds):
    out = failed(capsys, block(gds, opening=DEVICE))
    assert "FAIL: csa_in at (0.000,-0.200)-(2.000,1.200) um touches or crosses a ring" in out


# the opening one step short on one side, so the device crosses into the tap
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_one_step_into_the_tap_fails(capsys, gds, side):
    left, bottom, right, top = STEP, STEP, STEP, STEP
    if side == "left":
        left = -STEP
    elif side == "bottom":
        bottom = -STEP
    elif side == "right":
        right = -STEP
    else:
        top = -STEP
    opening = db.Box(DEVICE.left - left, DEVICE.bottom - bottom, DEVICE.right + right, DEVICE.top + top)
    out = failed(capsys, block(gds, opening=opening))
    assert "touches or crosses a ring" in out


def test_ring_away_from_the_device_fails(capsys, gds):
    out = failed(capsys, block(gds, opening=DEVICE.moved(10000, 0).enlarged(CLEAR, CLEAR)))
    assert "FAIL: no closed ring encloses csa_in at" in out


# the ring's net
def test_other_net_fails(capsys, gds):
    out = failed(capsys, block(gds, label="vdd"))
    assert "is on vdd, not on vss" in out


def test_no_label_fails(capsys, gds):
    out = failed(capsys, block(gds, label=None))
    assert "carries no label, so it is not on vss" in out


def test_met1_without_mcon_fails(capsys, gds):
    out = failed(capsys, block(gds, mcon=False))
    assert "carries no label" in out


@pytest.mark.parametrize("label_layer", [(68, 16), (69, 5)], ids=["met1_pin", "met2_label"])
def test_label_on_pin_and_met2_passes(capsys, gds, label_layer):
    code, out = run(capsys, block(gds, label_layer=label_layer))
    assert code == 0, out


def test_other_net_name_option(capsys, gds):
    code, out = run(capsys, "--net", "vdd", block(gds, label="vdd"))
    assert code == 0, out
    assert out.endswith("inside a closed ring on vdd: pass\n")


# the device through a rotated, mirrored and moved cell
def test_nested_transformed_device_passes(capsys, gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fuku_csa")
    middle = layout.create_cell("csa")
    inner = db.Trans(db.Trans.R90, db.Vector(3000, 500))
    outer = db.Trans(db.Trans.M45, db.Vector(40000, 25000))
    place(middle, device_cell(layout), trans=inner)
    place(top, middle, name="xcsa", trans=outer)
    box = DEVICE.transformed(outer * inner)
    ring(layout, top, box.enlarged(CLEAR, CLEAR))
    layout.write(str(gds))
    code, out = run(capsys, gds)
    assert code == 0, out
    x1, y1, x2, y2 = (f"{value / 1000:.3f}" for value in (box.left, box.bottom, box.right, box.top))
    assert f"csa_in at ({x1},{y1})-({x2},{y2}) um" in out


# the device's instance
def test_no_csa_in_fails(capsys, gds):
    out = failed(capsys, block(gds, names=("csa_out",)))
    assert out == f"guardring: {gds}: FAIL: no instance named csa_in in fuku_csa\n"


def test_unnamed_reference_fails(capsys, gds):
    out = failed(capsys, block(gds, names=(None,)))
    assert "no instance named csa_in" in out


def test_two_csa_in_fails(capsys, gds):
    out = failed(capsys, block(gds, names=("csa_in", "csa_in")))
    assert "FAIL: 2 instances named csa_in in fuku_csa" in out


def test_csa_in_in_a_cell_placed_twice_fails(capsys, gds):
    layout = db.Layout()
    top = layout.create_cell("fuku_csa")
    middle = layout.create_cell("csa")
    place(middle, device_cell(layout))
    place(top, middle, name="xa")
    place(top, middle, name="xb", trans=db.Trans(20000, 0))
    ring(layout, top, DEVICE.enlarged(CLEAR, CLEAR))
    layout.write(str(gds))
    out = failed(capsys, gds)
    assert "FAIL: 2 instances named csa_in" in out


def test_csa_in_array_fails(capsys, gds):
    layout = db.Layout()
    top = layout.create_cell("fuku_csa")
    device = device_cell(layout)
    array = db.CellInstArray(device.cell_index(), db.Trans(), db.Vector(20000, 0), db.Vector(0, 20000), 2, 1)
    top.insert(array).set_property(61, "csa_in")
    ring(layout, top, DEVICE.enlarged(CLEAR, CLEAR))
    layout.write(str(gds))
    out = failed(capsys, gds)
    assert "FAIL: 2 instances named csa_in" in out


def test_no_ring_fails(capsys, gds):
    layout = db.Layout()
    top = layout.create_cell("fuku_csa")
    place(top, device_cell(layout))
    layout.write(str(gds))
    out = failed(capsys, gds)
    assert "FAIL: no ring: no tap under li1 and met1 in fuku_csa" in out


def test_two_top_cells_fail(capsys, gds):
    layout = db.Layout()
    top = layout.create_cell("fuku_csa")
    place(top, device_cell(layout))
    ring(layout, top, DEVICE.enlarged(CLEAR, CLEAR))
    layout.create_cell("stray").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(gds))
    out = failed(capsys, gds)
    assert "FAIL: 2 top cells (fuku_csa, stray), the rule wants exactly one" in out


def test_no_top_cell_fails(capsys, gds):
    db.Layout().write(str(gds))
    out = failed(capsys, gds)
    assert "FAIL: 0 top cells (none)" in out


# files
def test_missing_file_fails(capsys, tmp_path):
    out = failed(capsys, tmp_path / "nosuch.gds")
    assert out == f"guardring: {tmp_path / 'nosuch.gds'}: FAIL: no such file\n"


@pytest.mark.parametrize("content", [b"not a layout\n", b"", b"\x00\x06\x00\x02\x02\x58\xff\xff"],
                         ids=["text", "empty", "header_then_garbage"])
def test_garbled_file_fails(capsys, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    out = failed(capsys, path)
    assert "FAIL: not a GDS file" in out or "FAIL: does not read as GDS" in out


def test_truncated_gds_fails(capsys, gds, tmp_path):
    whole = block(gds).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    out = failed(capsys, path)
    assert "FAIL: does not read as GDS: Unexpected end-of-file" in out


def test_magic_file_is_not_gds(capsys, tmp_path):
    path = tmp_path / "fuku_csa.mag"
    path.write_text("magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n")
    out = failed(capsys, path)
    assert "FAIL: not a GDS file" in out


# several files, and an exception
def test_one_line_a_file_and_any_failure_exits_1(capsys, gds, tmp_path):
    out = failed(capsys, block(gds), tmp_path / "nosuch.gds", gds)
    assert [line.rsplit(": ", 1)[-1] for line in out.splitlines()] == ["pass", "no such file", "pass"]


def test_exception_is_a_failure(capsys, gds, monkeypatch):
    def broken(*args):
        raise ValueError("broken walk")

    monkeypatch.setattr(guardring, "placements", broken)
    out = failed(capsys, block(gds))
    assert out == f"guardring: {gds}: FAIL: ValueError: broken walk\n"


# the catalog's ringed cell as Magic writes it
@pytest.fixture(scope="module")
def magic_gds(tmp_path_factory):
    mag = ROOT / "build" / "mag" / f"{RINGED}.mag"
    assert mag.is_file(), f"{mag} is missing: run make prims"
    folder = tmp_path_factory.mktemp("magic")
    out = folder / f"{RINGED}.gds"
    script = folder / "write.tcl"
    script.write_text(f"path search [concat {{{mag.parent}}} [path search]]\n"
                      f"load {RINGED}\n"
                      f"gds write {{{out}}}\n"
                      "quit -noprompt\n")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=folder, timeout=300)
    # Magic exits 0 on an error, so the written file is the test
    assert out.is_file(), result.stdout + result.stderr
    return out


def test_magic_ring_passes(capsys, magic_gds):
    code, out = run(capsys, "--name", "xenc", "--net", "b", magic_gds)
    assert code == 0, out
    assert out.endswith("xenc at (-0.125,-0.700)-(25.575,5.460) um inside a closed ring on b: pass\n")


def test_magic_ring_not_on_vss(capsys, magic_gds):
    out = failed(capsys, "--name", "xenc", magic_gds)
    assert "is on b, not on vss" in out


# the catalog cell places its enclosed device as xenc, not under the user's name csa_in
def test_magic_cell_has_no_csa_in(capsys, magic_gds):
    out = failed(capsys, "--net", "b", magic_gds)
    assert f"FAIL: no instance named csa_in in {RINGED}" in out


def test_magic_writes_names_as_property_61(magic_gds):
    layout = db.Layout()
    layout.read(str(magic_gds))
    top = layout.top_cells()
    assert [cell.name for cell in top] == [RINGED]
    names = {inst.property(61): inst.cell.name for inst in top[0].each_inst()}
    assert names == {"xenc": "fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40",
                     "xring": "fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40"}


def test_magic_writes_met1_text_on_68_5(magic_gds):
    layout = db.Layout()
    layout.read(str(magic_gds))
    ring_cell = layout.cell("fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40")

    def texts(cell, layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]

    assert texts(ring_cell, (68, 5)) == ["b"]
    assert texts(ring_cell, (68, 16)) == []
    assert not ring_cell.shapes(layout.find_layer(68, 16)).is_empty()


def test_magic_ring_deleted_fails(capsys, magic_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(magic_gds))
    layout.delete_cell(layout.cell("fuku_guardring_psub_fuku_mos_nfet_01v8_lvt_w5_l0p35_nf40").cell_index())
    path = tmp_path / "no_ring.gds"
    layout.write(str(path))
    out = failed(capsys, "--name", "xenc", "--net", "b", path)
    assert "FAIL: no closed ring: no tap under li1 and met1 closes around an opening" in out
