# Power-down operating point at slow, cold and high supply

## 1 Design

The startup_en bench starts its transient from the operating point with EN low and VDD up, so that every node holds its power-down level when EN rises.

## 2 Failure

At the crossing x_ss_cold_hv (ss, 1.32 V, -40 C, wcs passives) that operating point failed. Dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point stopped with "timestep too small", and every node was NaN. The enabled operating point of the same run converged. The table gives the options tried on that deck.

| option added | power-down operating point |
|---|---|
| gmin=1e-15 | failed |
| itl1=1000 gminsteps=100 srcsteps=100 | failed |
| rshunt=1e12 | converged, start_ns = 44.31 |

In power-down every branch is cut by series switches, and at -40 C the nodes between two open switches see only femtoamperes of leakage, so the Jacobian is nearly singular there.

## 3 Fix

The startup_en deck sets `.option rshunt=1e12`, 1 TOhm from every node to ground, which adds under 1 nA in all against an enabled current of 8 mA to 22 mA. At typ the start-up time moved from 46.100 ns to 46.098 ns. The other benches do not take a power-down operating point at a cold corner and are left as they were.
