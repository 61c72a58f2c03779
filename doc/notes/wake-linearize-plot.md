# Window indices across linearize

## 1 Design

The wake measurement computes the 1 GHz gain on a uniform 5 ps grid, which `linearize` builds as a new plot from the transient. The READY window ends at the READY edge, and the late window at the last sample of the run.

## 2 Failure

The first version took the late window's end index from the transient plot, where the last index was 35053 (variable time steps), and used it in the linearized plot, which has 140001 points. On the known-answer case with a gain of 1.5 before 321 ns and 2.5 after, gain_final_db read 9.542 dB instead of 13.979 dB, because the window sat near 175 ns. Vectors made with `let` before `linearize` are also out of scope afterwards.

## 3 Fix

Values that cross into the linearized plot are passed as control variables (`set ready_end = "$&ready_end"`), and the late window's end is taken from the linearized plot itself. The known-answer case wake_step covers it.
