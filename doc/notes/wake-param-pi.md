# pi in a netlist expression

## 1 Design

The test case wake_ac_lowpass sets its pole with a capacitor value computed in the netlist, C = 1/(2·π·1 GHz·1 kOhm).

## 2 Failure

Written as `{1 / (2 * pi * 1e9 * 1k)}`, the deck stopped at parsing with "Cannot compute substitute" and "fatal error in ngspice". A one-line deck with `{1/(2*pi*1e3)}` fails the same way in ngspice 45, while the same expression with the number in place of pi runs. The constant pi exists in control-block expressions and B sources, not in brace expressions of the netlist.

## 3 Fix

Brace expressions in the test decks write the number 3.14159265358979.
