# Floating nodes in power-down

## 1 Design

With EN low every branch of lna_core and lna_bias is cut by series switches, so the nodes between two open switches settle where the leakage of the devices above and below them balances. The startup_en bench starts from the operating point with EN low, and ngspice finds it only through its transient fallback at slow_cold and at the cold crossings (doc/notes, power-down operating point at slow, cold and high supply).

## 2 Attempts

Each attempt was run as a plain ngspice operating point of the whole macro with EN low, SETTLE high and the schematic cells, at ss, 1.32 V, -40 C and at ss, 1.08 V, -40 C with wcs passives.

| attempt | operating point | power-down current at fast_hot |
|---|---|---|
| as drawn | transient fallback at both corners; "singular matrix" between two nodes of the output replica's resistor string | 0.53 uA |
| NMOS clamps of 1 um, gate ENB, from HF and from Y to VSS in lna_core | transient fallback at both corners | 2.35 uA (limit 2 uA) |
| NMOS clamps of 1 um, gate ENB, in parallel with the footers MFO, MFD and MFS of lna_bias | lna_bias alone converges at ss, 1.08 V, -40 C; the whole macro still falls back | not run |
| 1 TOhm from each named node to ground (diagnosis only) | transient fallback | not run |
| `.option rshunt=1e12` (diagnosis only) | lna_bias alone converges | not run |

## 3 Findings

The core clamps hold HF and Y at VSS, so MHF (480 um) and MHD (160 um) see the whole supply and their leakage rises by about four times. The stack of open switches is what keeps the power-down current near 0.5 uA, so a hard clamp on a node between two switches costs the power-down row. The bias resistor strings (the replica's mixer resistor from ro to fo, the reference resistor from rs to fs and the amplifier bias resistor from rc to fd) have no DC path to a rail in power-down, and clamping their footers defines them. The remaining failure of the whole macro was not found by adding a resistor to each named node, while ngspice's rshunt, which also reaches the devices' inner nodes, removes it.

## 4 Status

No clamp is in the design, and the startup_en bench keeps `.option rshunt=1e14`. The item stays on the pending list.
