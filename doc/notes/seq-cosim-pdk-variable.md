# PDK variable for ngspice decks

## 1 Design

The kit's `.spiceinit`, copied beside a deck, loads the OSDI models (PSP 103 and the resistor model) from `$PDK_ROOT/$PDK/libs.tech/ngspice/osdi`.

## 2 Failure

The machine's environment sets PDK to sky130A. A deck run without changing it stopped with "Error opening osdi lib /opt/pdk/sky130A/libs.tech/ngspice/osdi/psp103.osdi", and no MOS model was available.

## 3 Fix

Every script that runs ngspice on these decks exports PDK=ihp-sg13g2 first.
