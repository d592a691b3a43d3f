#!/usr/bin/env python3
# ============================================================================
# rhigh_marks.py      add nSD and EXTBlock to rhigh cells in a GDS
# ============================================================================
"""Magic writes rhigh without nSD (7/0) and EXTBlock (111/0); copy them from pSD."""

import sys

try:
    import klayout.db as kdb
except ImportError:
    sys.exit("rhigh_marks.py needs the klayout module: run it with $PYTHON_EXE")

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def mark(path):
    layout = kdb.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    polyres = layout.find_layer(*POLYRES)
    if psd is None or polyres is None:
        sys.exit(f"{path}: no rhigh resistor (pSD and RES layers missing)")
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)

    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(polyres).is_empty():
            continue
        region = kdb.Region(cell.shapes(psd))
        if region.is_empty():
            sys.exit(f"{path}: rhigh cell {cell.name} has no pSD")
        cell.shapes(nsd).insert(region)
        cell.shapes(extblock).insert(region)
        marked += 1
    if marked == 0:
        sys.exit(f"{path}: no rhigh cell found")
    layout.write(path)
    print(f"{path}: nSD and EXTBlock added to {marked} rhigh cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_marks.py FILE.gds")
    mark(sys.argv[1])
