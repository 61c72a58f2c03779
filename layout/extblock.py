#!/usr/bin/env python3
# ============================================================================
# extblock.py    Add EXTBlock over the rppd resistors of a GDS
# ============================================================================
#
# Magic writes rppd without EXTBlock (111/0), which the kit's deck needs to
# tell the resistor from a poly wire. The block covers the resistor's own pSD.

import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py IN.gds OUT.gds")

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()

psd = db.Region(top.begin_shapes_rec(layout.layer(14, 0))).merged()
polyres = db.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged()
if polyres.is_empty():
    sys.exit("extblock: no rppd body (128/0) in " + sys.argv[1])

block = psd.interacting(polyres)
if block.count() != polyres.count():
    sys.exit(f"extblock: {polyres.count()} resistors but {block.count()} pSD areas over them")

top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[2])
print(f"extblock: {block.count()} resistors blocked")
