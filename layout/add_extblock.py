# ============================================================================
# add_extblock.py
# Adds EXTBlock over the rppd resistors of a GDS
# ============================================================================

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.2


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    resistors = [c for c in layout.each_cell() if c.name.startswith("rppd")]
    if not resistors and "--allow-none" not in sys.argv:
        sys.exit(f"add_extblock: no rppd cell in {path}")
    for cell in resistors:
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        cell.shapes(block).insert(region.merged().sized(grow))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: add_extblock.py FILE.gds")
    main(sys.argv[1])
