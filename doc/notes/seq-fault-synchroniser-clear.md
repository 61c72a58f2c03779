# Planted fault in the synchroniser clear

## 1 Design

In guava_seq, en & rst_n clears both synchroniser flops, the counter, ready and settle, and the first flop's D input is tied high, so an EN-low pulse of any width restarts the whole count.

## 2 Failure

The planted fault sync_clear_reset_only clears the two synchroniser flops by rst_n alone. The counter and outputs are still cleared by en & rst_n, so READY drops at once on an EN-low pulse, but the synchroniser stays set and the count restarts on the next edge. READY then returns up to two periods early. In the bench around the model, EN is low with the clock running before it rises, so the synchroniser is already set and READY came 180.5 ns after EN instead of 220.5 ns. With the model's wake-up time at 200 ns the gain at READY was 1.20 dB below its final value, against 0.74 dB on the clean design. The self-checking bench counted 3,207 failed checks and the READY check one more (seq.failures = 3208). The clean design gives 0.

A slip that takes the first flop's D from en while the clear still includes en was also considered. It behaves exactly like the tied-high D at RTL level (0 failures in the same bench), because the flop is cleared whenever en is low, so it is not a useful fault. The same D from en with the clear on rst_n alone is caught (891 failures).

## 3 Fix

None in the design. The fault is aimed at the seq_bench row and is caught by the EN-low pulses, the stopped-clock cases and the READY check.
