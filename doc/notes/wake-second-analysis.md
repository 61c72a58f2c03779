# Second analysis after the wake transient

## 1 Design

The wake bench judges the gain at READY against a final gain that comes from an .ac run at the enabled operating point, with the same netlist, corner, board capacitor and mixer load. The transient carries the guava_seq_cosim harness, whose Icarus simulation lives inside the ngspice process.

## 2 Failure

An .ac analysis and an operating point were run after a 400 ns wake transient in the same ngspice process at tt, 1.2 V and 27 C. vvp printed "This VVP simulation has already run and can not be reused" for each, and d_cosim warned of 3/0 input and 2/0 output counts. The table gives the nodes of that second operating point.

| node | value |
|---|---|
| en | 76 nV |
| settle | 76 nV |
| ready | 59 nV |

The operating point took EN at its level at time zero, so it was the power-down state, and SETTLE was held low by the dead co-simulation rather than by the sequencer. A gain taken from it is not the enabled gain.

## 3 Fix

The wake bench is a command bench. The runner wake.py runs the .ac reference deck and the transient deck as two ngspice processes in the run folder, and hands the .ac gain to the transient as the control variable wake_ac_gain_db. The reference deck holds EN high through 1 kOhm and SETTLE low through a kit buffer, with no sequencer.
