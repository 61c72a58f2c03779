# adc_bridge threshold for the sequencer clock

## 1 Design

The harness divides clk, rst_n and en by the supply and turns them into digital values with one adc_bridge whose in_low and in_high are both 0.5, so that every edge crosses at half of VDD.

## 2 Failure

With in_low = 0.3 and in_high = 0.7, an input between the two is UNKNOWN. Each clock edge reached Icarus as 0, then x, then 1, which Verilog counts as two posedge events, so the synchroniser and the counter advanced twice in every clock period. The table gives the time from EN rising to READY rising at tt, 1.2 V and 27 C, with EN 0.5 ns before and 0.5 ns after a clock edge.

| bridge thresholds | EN before an edge | EN after an edge |
|---|---|---|
| 0.5 and 0.5 | 220.6 ns | 239.6 ns |
| 0.3 and 0.7 | 100.6 ns | 119.6 ns |

## 3 Fix

in_low and in_high are equal, so that the bridge never passes an unknown state into the Verilog simulation.
