# One Icarus simulation per ngspice process

## 1 Design

The ivlng shim loads libvvp into the ngspice process, and libvvp holds one Verilog simulation, which starts with the first analysis and ends with it.

## 2 Failure

Two cases failed, as the table shows.

| case | result |
|---|---|
| `ngspice -b` on a deck with `.tran` and a control block that calls `run` and does not end with `quit` | batch mode ran the deck a second time, vvp printed "This VVP simulation has already run and can not be reused", d_cosim found no ports (3/0) and every measure of the second run failed below the good figures of the first |
| two harness instances in one deck | segmentation fault at the start of the run |

## 3 Fix

A deck holds one instance of the harness and runs one analysis. A control block that calls `run` ends with `quit`, or the deck has no control block. Loops that rerun the circuit in one process (`reset`, `alterparam`, Monte Carlo, several corners) cannot use this harness and need one process for each run.
