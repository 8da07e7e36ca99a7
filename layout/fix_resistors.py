#!/usr/bin/env python3
"""Resistor layers that Magic leaves out of IHP GDS"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    layer = {spec: layout.layer(*spec) for spec in (PSD, NSD, SALBLOCK, POLYRES, EXTBLOCK)}
    mended = 0
    for cell in layout.each_cell():
        if cell.shapes(layer[POLYRES]).is_empty():
            continue

        # Tell the kind from Magic's generated cell name
        if cell.name.startswith("rppd"):
            rhigh = False
        elif cell.name.startswith("rhigh"):
            rhigh = True
        else:
            raise SystemExit(f"{source}: cell {cell.name} carries a poly resistor of unknown kind")

        # Block extraction over the implant and the silicide block, as the kit's PCells do
        implant = db.Region(cell.shapes(layer[PSD]))
        block = (implant + db.Region(cell.shapes(layer[SALBLOCK]))).merged()
        cell.shapes(layer[EXTBLOCK]).insert(block)

        # rhigh takes both implants over the same area
        if rhigh:
            cell.shapes(layer[NSD]).insert(implant.merged())
        mended += 1
    layout.write(target)
    print(f"{target}: resistor layers added in {mended} cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fix_resistors.py RAW.gds FIXED.gds")
    fix(sys.argv[1], sys.argv[2])
