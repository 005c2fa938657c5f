# SA and SB of every MOS gate of a GDS cell, read from the layout alone:
# the distances from the gate's left and right edges to the ends of the
# Activ island under it.  One line a gate, left to right and row by row,
# in um.  Gates that bend or cross two islands are refused, and so is a
# cell with no gate.
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)


def surroundings(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"{path}: unreadable GDS: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{path}: no cell {cell_name}")
    dbu = layout.dbu
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
    gates = (activ & poly).merged()
    if gates.is_empty():
        raise SystemExit(f"{path}: cell {cell_name} holds no gate")

    rows = []
    for gate in gates.each():
        box = gate.bbox()
        if not gate.is_box():
            raise SystemExit(f"{path}: gate at {box.left * dbu:.3f} {box.bottom * dbu:.3f} um is no rectangle")
        islands = activ.interacting(db.Region(box))
        if islands.count() != 1:
            raise SystemExit(f"{path}: gate at {box.left * dbu:.3f} {box.bottom * dbu:.3f} um lies on {islands.count()} islands")
        island = islands.bbox()
        rows.append((box.bottom, box.left, (box.left - island.left) * dbu, (island.right - box.right) * dbu))
    rows.sort()
    return [(left * dbu, bottom * dbu, sa, sb) for bottom, left, sa, sb in rows]


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: surroundings.py FILE.gds CELL")
    for left, bottom, sa, sb in surroundings(sys.argv[1], sys.argv[2]):
        print(f"gate {left:.3f} {bottom:.3f} sa {sa:.3f} sb {sb:.3f}")
