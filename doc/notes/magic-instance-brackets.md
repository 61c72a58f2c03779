# MIM unit names with brackets

## 1 Design

The MIM arrays of the schematic are bus instances (XCA[5] to XCA[0]), and layout/lna_core.tcl names each Magic instance after its device.

## 2 Failure

Magic reads brackets in an instance name as an array index. `identify CA[1]` failed, the next unit was placed on the first one ('Can't place a cell on an exact copy of itself'), and the script went on with one unit of each array until its lane check stopped it.

## 3 Fix

Brackets are replaced by underscores in instance names (CA_1_). LVS compares the MIM units by value and connection, so the names do not matter to it.
