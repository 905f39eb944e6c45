# prims/gdsbox.py: the bounding box of each GDS file's top cell, all layers, in um (KLayout).
#   klayout -zz -r prims/gdsbox.py -rd files="a.gds b.gds"
# Prints one line a file: `<file> <w_um> <h_um>`. Exits 1 on a file with no single top cell.
import sys
import pya

for f in files.split():  # noqa: F821 (set by klayout -rd)
    layout = pya.Layout()
    layout.read(f)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"gdsbox: {f}: {len(tops)} top cells", file=sys.stderr)
        sys.exit(1)
    bb = tops[0].dbbox()
    if bb.empty():
        print(f"gdsbox: {f}: empty", file=sys.stderr)
        sys.exit(1)
    print(f"{f} {bb.width():.3f} {bb.height():.3f}")
