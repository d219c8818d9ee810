import sys

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0), and without it the kit sees no
# resistor. The block covers every strip of the cell and reaches 0.18 um past
# the poly, as the kit's own rppd does.
ENCLOSURE_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.find_layer(5, 0)
    extblock = layout.layer(111, 0)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    if poly is None or not resistors:
        raise SystemExit(f"{path}: no rppd cell with poly")
    margin = int(round(ENCLOSURE_UM / layout.dbu))
    for cell in resistors:
        strips = db.Region(cell.shapes(poly))
        if strips.is_empty():
            raise SystemExit(f"{path}: rppd cell {cell.name} has no poly")
        cell.shapes(extblock).insert(strips.bbox().enlarged(margin, margin))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
