# Current density on lumped resistors

## 1 Design

The wiring bench reads the current of each extracted resistor from an operating point and divides it by the width or cut count that the drawing gives at the resistor.

## 2 Failure

Magic places nodes only at junctions, contacts and terminals, so one resistor often holds a metal run with the cut arrays at its ends (the RF_OUT exit is one resistor of 12.1 ohm, 36 um of Metal5 with two Via3 and two Via4 cuts). The first reading took every cut array and every metal within the bounding box of a resistor's two nodes as carrying its current, and gave 47.7 times the rule on VSS: a Via1 cut of the p+ tap strip lay beside the node where the 2 um Metal3 track meets the port, and the track's 9.54 mA was read through it. With arrays kept only where they could make up the resistor's value, the VDD track's 9.91 mA was still read through a 0.3 um Metal4 lane that lands on the track at the resistor's end node (33 times). The RF_OUT collector's two Via3 cuts were missed, because the resistor that runs through them leaves its nodes' bounding box.

## 3 Fix

A resistor is read on the metal that covers most of its likelier L-shaped route, on the cut arrays near its span that what that metal leaves of its value can hold, and between two wiring nodes on the cut arrays and inner pieces of the routes with the fewest hops through the net's own wiring (doc/wiring.md, section 3). The VSS track reads 4.77, the VDD track 4.97 and the collector's two Via3 cuts 8.34 times the rule. The cases wiring_density_vias and wiring_density_device cover a cut array on a resistor of its own and a device cell's strip left out.
