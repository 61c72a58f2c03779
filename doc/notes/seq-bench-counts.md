# Checks of the sequencer bench

## 1 Failure

The self-checking bench printed 36,129 checks, but 32,702 of them were repeat samples of the outputs on a 1 ns grid between events, where guava_seq cannot change. Only two checks put the model in the loop, both with its default parameters, and the READY time of that loop was printed without a limit.

## 2 Cause

The scoreboard counted every comparison, two for each sample, and the outputs were sampled after every clock event as well as on the grid. The READY bench around the model was written before the model bench fitted its parameters at each corner, and the benches share no results.

## 3 Fix

The bench now compares both outputs 1 ps after each EN and rst_n edge and after each edge that its reference model expects on READY or SETTLE, and fails on any output edge that the reference does not expect, so no sampling between events is needed. It counts those edges and the timing windows of the wake-ups and pulses as its checks. The clean design gives 84 EN edges, 16 rst_n edges, 81 READY edges, 83 SETTLE edges and 59 windows, 323 checks with no failure, and the planted synchroniser slip gives 124 failures. The model bench runs guava_seq around the model with each corner's fitted parameters and prints model.ready_ns and model.ready_gain_error_db, which the project rows model_ready (300 ns) and model_ready_gain (1 dB) judge at every corner. The seq bench keeps its own READY runs on the model's default parameters with wake-up times of 60 ns and 200 ns.
