# ---------------------------------------------------------------------------
# extblock.py
# EXTBlock marker over rppd resistors in a Magic GDS
# ---------------------------------------------------------------------------

"""Magic writes rppd resistors without the EXTBlock layer (111/0) that the
kit's extraction needs to see a resistor. The marker is added over each
resistor's poly, grown as the kit's own rppd cell grows it."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_X_UM = 0.2
GROW_Y_UM = 0.18


def add_extblock(layout):
    """Mark every cell that holds PolyRes, and return how many were marked."""
    poly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    marker = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)) if poly is not None else db.Region()
        # the whole poly strip that holds each resistor body, heads included
        strips = heads.interacting(bodies) + bodies
        dx = int(round(GROW_X_UM / layout.dbu))
        dy = int(round(GROW_Y_UM / layout.dbu))
        for box in strips.merged().each():
            cell.shapes(marker).insert(box.bbox().enlarged(dx, dy))
        marked += 1
    return marked


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    marked = add_extblock(layout)
    if marked == 0:
        sys.exit(f"no rppd resistor found in {sys.argv[1]}")
    layout.write(sys.argv[2])
    print(f"extblock: {marked} resistor cell(s) marked in {sys.argv[2]}")


if __name__ == "__main__":
    main()
