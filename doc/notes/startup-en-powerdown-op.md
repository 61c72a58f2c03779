# Power-down operating point at slow, cold and high supply

## 1 Design

The startup_en bench starts its transient from the operating point with EN low and VDD up, so that every node holds its power-down level when EN rises.

## 2 Failure

At the crossing x_ss_cold_hv (ss, 1.32 V, -40 C, wcs passives) that operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point stopped with "timestep too small", and every node was NaN. The enabled operating point of the same run converged. The table gives the options tried on that deck.

| option added | power-down operating point |
|---|---|
| gmin=1e-15 | failed |
| itl1=1000 gminsteps=100 srcsteps=100 | failed |
| rshunt=1e12 | converged, start_ns = 44.31 ns |
| rshunt=1e14 | converged, start_ns = 40.95 ns |

In power-down every branch is cut by series switches, and at -40 C the nodes between two open switches see only femtoamperes of leakage, so the Jacobian is nearly singular there.

## 3 Fix

The shunt sets the power-down level of those floating nodes, so it moves the start-up time. At slow_cold 1 TOhm gave 84.21 ns against 75.42 ns with no shunt, while 100 TOhm gave 75.42 ns, and at typ both left 46.10 ns. The startup_en deck therefore sets `.option rshunt=1e14`, the highest resistance that was tried and converged. Note that the time at the cold crossings still depends on those floating levels. The table gives the two shunts at each cold crossing and at slow_cold.

| corner | 1 TOhm (ns) | 100 TOhm (ns) |
|---|---|---|
| slow_cold | 84.21 | 75.42 |
| x_ss_cold_hv | 44.31 | 40.95 |
| x_ss_cold_bcs | 95.61 | 64.84 |

The largest of these, 95.61 ns, is still within the 200 ns limit. The wake bench's power-down operating point converges at the five locked corners, so it is left as it was.

## 4 Later

The shunt was removed once every node of lna_core and lna_bias had a DC path with EN low (doc/notes, floating nodes in power-down).
