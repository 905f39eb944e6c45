# tests/cases/gdsbox_make.py: small GDS files for tests/test_gdsbox.sh (KLayout).
#   klayout -zz -r tests/cases/gdsbox_make.py -rd out=DIR
# Writes into DIR:
#   box.gds     one top cell: 2 x 3 um on 1/0 at (-1,-1)..(1,2), 1 x 1 um on 2/0 at (2,-1)..(3,0);
#               over all layers the box is (-1,-1)..(3,2): 4.000 x 3.000 um (on 1/0 alone 2 x 3).
#   box_dbu5.gds  the same shapes with a database unit of 0.005 um: 4.000 x 3.000 um.
#   hier.gds    top cell `hier`: 1 x 1 um on 1/0 at the origin, and an instance at (5,2) of `leaf`
#               (1 x 1 um on 2/0 at its origin): 6.000 x 3.000 um, only with the child counted.
#   two.gds     two top cells, each a 1 x 1 um box.
#   empty.gds   one cell with no shape.
#   nocell.gds  no cell at all.
import os

import pya

out = out  # noqa: F821 (set by klayout -rd)


def box_layout(dbu):
    ly = pya.Layout()
    ly.dbu = dbu
    top = ly.create_cell("box")
    top.shapes(ly.layer(1, 0)).insert(pya.DBox(-1, -1, 1, 2))
    top.shapes(ly.layer(2, 0)).insert(pya.DBox(2, -1, 3, 0))
    return ly


def write(ly, name):
    ly.write(os.path.join(out, name))


write(box_layout(0.001), "box.gds")
write(box_layout(0.005), "box_dbu5.gds")

ly = pya.Layout()
leaf = ly.create_cell("leaf")
leaf.shapes(ly.layer(2, 0)).insert(pya.DBox(0, 0, 1, 1))
hier = ly.create_cell("hier")
hier.shapes(ly.layer(1, 0)).insert(pya.DBox(0, 0, 1, 1))
hier.insert(pya.DCellInstArray(leaf.cell_index(), pya.DTrans(pya.DVector(5, 2))))
write(ly, "hier.gds")

ly = pya.Layout()
for name in ("one", "other"):
    ly.create_cell(name).shapes(ly.layer(1, 0)).insert(pya.DBox(0, 0, 1, 1))
write(ly, "two.gds")

ly = pya.Layout()
ly.create_cell("empty")
write(ly, "empty.gds")

write(pya.Layout(), "nocell.gds")
