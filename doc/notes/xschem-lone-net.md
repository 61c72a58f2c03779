# Net labels that miss their wire

## 1 Design

lna_core is connected by net labels. Every device pin has a short wire stub with a lab_pin at its end, and the stub takes the name of the label.

## 2 Failure

xschem reports a net that reaches one pin and nothing else as an open net in some cases, but a pin with a wire stub is not reported when the label or the stub misses. Three edits of lna_core were netlisted, and the table gives what was seen. In each case xschem exited with status 0 and an empty log.

| edit | netlist |
|---|---|
| label on the drain stub of M1 moved 5 units off the stub end | drain of M1 alone on `net1` |
| stub of the drain of M1 moved 5 units off the pin | drain of M1 alone on `net1` |
| label on the lower pin of C_X typed `G44` | C_X alone on `G44`, `G4` without C_X |

netgen finds each of these against the reference netlist, but only once a reference exists.

## 3 Fix

`make netlists` counts the device pins on every net of each subcircuit in the netlist and fails on any net that is not a port and reaches only one pin. The three edits above now stop the build with the name of the net.
