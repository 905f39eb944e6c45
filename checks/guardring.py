# checks/guardring.py: the input guard-ring rule on a block's GDS.

import argparse
import sys
from pathlib import Path

import klayout.db as db

# sky130 GDS layers
TAP = (65, 44)
LI1 = (67, 20)
MET1 = (68, 20)
INSTANCE_NAME = 61

# tap to met4, conductors and cuts alternating
STACK = [(65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]

# Magic writes every label as text on the conductor's label layer (68/5 for met1) and a port's
# box on the pin layer (68/16); we read text from both so that other writers are covered too.
LABELS = {
    (65, 44): [(65, 5)],
    (67, 20): [(67, 5), (67, 16)],
    (68, 20): [(68, 5), (68, 16)],
    (69, 20): [(69, 5), (69, 16)],
    (70, 20): [(70, 5), (70, 16)],
    (71, 20): [(71, 5), (71, 16)],
}

GDS_HEADER = b"\x00\x06\x00\x02"


class GuardError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise GuardError("no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    # klayout also reads OASIS, CIF, DXF and Magic's own files, so the header is checked first
    if head != GDS_HEADER:
        raise GuardError("not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"does not read as GDS: {str(error).split(', in file')[0]}") from None
    return layout


def top_cell(layout):
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise GuardError(f"{len(tops)} top cells ({names}), the rule wants exactly one")
    return tops[0]


def placements(layout, top, name):
    # only cells holding the instance somewhere below them are walked
    holders = set()
    for cell in layout.each_cell():
        if any(inst.property(INSTANCE_NAME) == name for inst in cell.each_inst()):
            holders.add(cell.cell_index())
            holders.update(cell.caller_cells())

    boxes = []

    def walk(cell, trans):
        for inst in cell.each_inst():
            hit = inst.property(INSTANCE_NAME) == name
            if not hit and inst.cell_index not in holders:
                continue
            for element in inst.cell_inst.each_cplx_trans():
                full = trans * element
                if hit:
                    boxes.append(inst.cell.bbox().transformed(full))
                if inst.cell_index in holders:
                    walk(inst.cell, full)

    if top.cell_index() in holders:
        walk(top, db.ICplxTrans())
    return boxes


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def flat_texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def net_labels(layout, top, ring):
    conductors = [flat(layout, top, layer) for layer in STACK]
    net = [db.Region() for _ in STACK]
    frontier = [db.Region() for _ in STACK]
    frontier[0] = conductors[0].overlapping(ring)

    # grow the net one cut at a time until nothing is added
    while any(not region.is_empty() for region in frontier):
        for level, region in enumerate(frontier):
            net[level] += region
        grown = [db.Region() for _ in STACK]
        for level, region in enumerate(frontier):
            if region.is_empty():
                continue
            for other in (level - 1, level + 1):
                if 0 <= other < len(STACK):
                    grown[other] += conductors[other].overlapping(region)
        frontier = [region - net[level] for level, region in enumerate(grown)]

    names = set()
    for level, layer in enumerate(STACK):
        for label in LABELS.get(layer, []):
            texts = flat_texts(layout, top, label).interacting(net[level])
            names.update(text.string for text in texts.each())
    return names


def um(layout, box):
    corners = [box.left, box.bottom, box.right, box.top]
    x1, y1, x2, y2 = (f"{value * layout.dbu:.3f}" for value in corners)
    return f"({x1},{y1})-({x2},{y2}) um"


def check(path, name="csa_in", net="vss"):
    layout = read(path)
    top = top_cell(layout)

    # the device
    boxes = placements(layout, top, name)
    if not boxes:
        raise GuardError(f"no instance named {name} in {top.name}")
    if len(boxes) > 1:
        raise GuardError(f"{len(boxes)} instances named {name} in {top.name}, the rule wants exactly one")
    box = boxes[0]
    if box.empty():
        raise GuardError(f"{name} is an empty cell")
    where = um(layout, box)
    device = db.Region(box)

    # the ring: tap under li1 and met1
    ring = flat(layout, top, TAP) & flat(layout, top, LI1) & flat(layout, top, MET1)
    if ring.is_empty():
        raise GuardError(f"no ring: no tap under li1 and met1 in {top.name}")
    closed = [polygon for polygon in ring.merged().each() if polygon.holes() > 0]
    if not closed:
        raise GuardError("no closed ring: no tap under li1 and met1 closes around an opening")

    # rings whose opening holds the device
    around = []
    for polygon in closed:
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (device - opening).is_empty() and device.interacting(db.Region(polygon)).is_empty():
                around.append(polygon)
                break
    if not around:
        crossed = any(not device.interacting(db.Region(db.Polygon(list(polygon.each_point_hull())))).is_empty()
                      for polygon in closed)
        if crossed:
            raise GuardError(f"{name} at {where} touches or crosses a ring, so no ring's opening holds it")
        raise GuardError(f"no closed ring encloses {name} at {where}")

    # the ring's net
    labels = set()
    for polygon in around:
        found = net_labels(layout, top, db.Region(polygon))
        if net in found:
            return f"{name} at {where} inside a closed ring on {net}: pass"
        labels |= found
    if not labels:
        raise GuardError(f"the ring around {name} at {where} carries no label, so it is not on {net}")
    raise GuardError(f"the ring around {name} at {where} is on {', '.join(sorted(labels))}, not on {net}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guardring")
    parser.add_argument("--name", default="csa_in")
    parser.add_argument("--net", default="vss")
    parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for path in args.files:
        try:
            line = check(path, args.name, args.net)
        except GuardError as error:
            line, failed = f"FAIL: {error}", True
        except Exception as error:
            line, failed = f"FAIL: {type(error).__name__}: {error}", True
        print(f"guardring: {path}: {line}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
