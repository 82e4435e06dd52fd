# ============================================================================
# extblock.py              EXTBlock over the rppd resistors of a GDS
# ============================================================================
"""Adds EXTBlock (111/0) to every rppd cell of a GDS written by Magic, in place.

Magic's GDS output leaves this layer out, and without it the resistor is no
device to the kit's rules. It covers the resistor's poly, grown by 0.18 um.
"""

import sys

import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH = 0.18


def mark(path):
    layout = pya.Layout()
    layout.read(path)
    poly = [layout.layer(*number) for number in (GATPOLY, POLYRES)]
    block = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = pya.Region()
        for index in poly:
            region += pya.Region(cell.shapes(index))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        grown = region.bbox().enlarged(round(GROWTH / layout.dbu))
        cell.shapes(block).insert(grown)
        marked += 1
    layout.write(path)
    return marked


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock on {mark(path)} rppd cells")
