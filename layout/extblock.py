#!/usr/bin/env python3
"""Adds EXTBlock (111/0) round every rppd body of a GDS that Magic wrote, in place."""
import sys

import klayout.db as db

# Magic's own output rule: the resistor with the poly it touches, grown 0.18 um, gaps under 0.31 um closed
GROW, CLOSE = 0.18, 0.155

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
unit = 1 / layout.dbu


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


bodies = region(128, 0)
if bodies.is_empty():
    sys.exit(f"{path}: no rppd bodies (128/0)")
poly = region(5, 0).interacting(bodies) + bodies
block = poly.merged().sized(round(GROW * unit)).sized(round(CLOSE * unit)).sized(-round(CLOSE * unit))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {bodies.merged().count()} rppd bodies")
