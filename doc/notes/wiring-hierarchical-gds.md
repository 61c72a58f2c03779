# Resistance extraction of the hierarchical GDS

## 1 Design

The wiring bench extracts build/layout/lna_core.gds with Magic's resistance extraction and the kit's deck, and names the nets of the drawing by matching its devices to the schematic.

## 2 Failure

Read as drawn, with each generator's device in its own cell, Magic extracted 17 cap_cmim, 98 sg13_lv_nmos and 162 sg13_lv_pmos and no rppd at all. layout/extblock.py adds the rppd marker (EXTBlock) in the top cell, while the resistor's poly lies in the generator's cell, and Magic's GDS reader forms its device layers one cell at a time, so the two never met. Flattening in Magic after the read did not help, because the layers had already been formed.

## 3 Fix

The bench flattens the layout with the klayout module and gives Magic the flat GDS, as the sign-off's own extraction does. All 8 rppd are extracted, and the bench stops when its device count differs from that of the sign-off's extraction.
