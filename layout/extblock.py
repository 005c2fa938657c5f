# Magic writes rppd and rhigh without EXTBlock, which the kit's cells carry
# 0.2 um beside and 0.18 um beyond the resistor's poly.  It is added in place,
# in each cell that holds a resistor body, so that a hierarchical read of the
# GDS still finds the device.
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    if layout.top_cell() is None:
        raise SystemExit(f"{path}: no top cell")
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
        if bodies.is_empty():
            continue
        poly = db.Region(cell.shapes(layout.layer(*GATPOLY)))
        resistors = (poly + bodies).merged().interacting(bodies)
        block = resistors.sized(200, 180, 2)
        cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*POLYRES))
    count = 0
    while not shapes.at_end():
        count += 1
        shapes.next()
    return count


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: extblock.py FILE.gds ...")
    for path in sys.argv[1:]:
        count = add_extblock(path)
        print(f"{path}: EXTBlock over {count} resistor bodies")
