# Power-down operating point on the redrawn core

## 1 Design

With CLD and CLB drawn, every node of lna_core has a DC path to a rail with EN low, and the startup_en bench finds its power-down operating point without the transient fallback (doc/notes, floating nodes in power-down).

## 2 Failure

`signoff sim signoff/guava_front.toml startup_en --corner slow_cold` on the third-pass layout met its row (76.9 ns against at most 200 ns), but its run.log holds "Transient op started": gmin stepping and source stepping failed before it. The table gives the layouts that were run.

| layout | start_ns (ns) | transient fallback |
|---|---|---|
| schematic core (`--schematic`) | 77.08 | no |
| clamps placed, wiring of the second pass | 77.85 | no |
| with the extra Via1 rows on the rppd heads | 77.85 | no |
| with the G3, G4, Y and VB1 wiring of the third pass | 76.89 | yes |
| final third-pass layout | 76.89 | yes |

The device lines of the extracted netlist are the same before and after the G3, G4, Y and VB1 wiring, and only its capacitors differ. Capacitors carry no current at DC, so the change lies in how ngspice orders and pivots the matrix of the power-down point, which the earlier record found close to singular.

## 3 Fix

Not fixed. The operating point that the fallback reaches gives the same start-up time within 1 ns, and the bench's deck is left as it is. No layout was searched for one that avoids the fallback, because such a margin would rest on the matrix order alone.
