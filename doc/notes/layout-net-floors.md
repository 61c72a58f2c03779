# Capacitance that the devices hold

## 1 Design

The second layout of lna_core aimed at RF_OUT of at most 60 fF, G2 of at most 70 fF including C_A's bottom plate, RF_IN of at most 50 fF, and X, Y, G3 and G4 of at most 20 fF each, as sums of every extracted capacitor on the net.

## 2 Failure

RF_OUT reached 81 fF, G2 115 fF, RF_IN 68 fF, X 30 fF, G3 32 fF and G4 27 fF. Extracted alone, C_A (six units of 28.5 um) gives 45.6 fF from its bottom plate to the substrate and 18.4 fF of fringe between its plates, so G2 starts at 64 fF and RF_IN at 30 fF. The Metal1 strips of the 48 M2 fingers hold 34 fF between RF_OUT and VSS, and those of M3 and M5 about 20 fF between RF_OUT and HF, so RF_OUT starts near 60 fF. M1's strips hold most of the 17 fF from RF_IN to X, and SA and SAP 10 fF from G2 to VBA.

## 3 Fix

The targets of G2 and RF_OUT cannot be met by wiring alone. The fringe of C_A lies in parallel with C_A and does not load the input, so G2 without it is 94 fF. A smaller C_A, fewer and larger units (each at most 75 um on a side), or smaller SA and SAP would lower the floors. The single row with its channel still gives tracks of 20 um to 60 um to X, G3, G4 and RF_IN, and a layout with C_X and C_Y between the stages, as a second row beside the array, would take most of that away.
