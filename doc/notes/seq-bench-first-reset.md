# First reset of the sequencer benches

## 1 Design

The self-checking bench compares ready and settle with its reference model 1 ps after every EN and rst_n edge and after every edge that the reference model expects on either output, and it fails on any output edge that the reference does not expect. It counts those edges and the timing windows of each wake-up as its checks. The reset test samples the outputs after a reset edge (guava_seq reset at time zero).

## 2 Failure

The first version of the self-checking bench started with en low from its declaration and pulsed rst_n at 1 ns. en & rst_n was already low, so the pulse gave the clear no falling edge, and ready and settle stayed unknown until the first rising clock edge at 20 ns. The bench counted 46 failures in that window. In the reset test, where rst_n and en are set by an initial block at time zero, Icarus 13 gave the clear its edge and the outputs were known 1 ps after time zero in every case.

## 3 Fix

The self-checking bench starts with en high and pulls rst_n low at 1 ns, and its checks begin then. The reset test keeps its time-zero cases, since they show the outputs known before any clock edge. A copy with ready not reset gives 150 unknown output bits over the reset test's 30 cases (tests/cases, seq_ready_unreset).
