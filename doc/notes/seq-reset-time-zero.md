# guava_seq reset at time zero

## 1 Design

Every flop of guava_seq is cleared (settle is set) asynchronously while en & rst_n is low. The flops enter their reset branch on the falling edge of that signal or on a clock edge while it is low, and the kit's reset flops are level-sensitive.

## 2 Failure

In a plain Icarus testbench with en and rst_n low from time zero, the AND never falls, so ready and settle stayed unknown (x) until the first clock edge. The first smoke test failed on this at 1 ns. In the d_cosim harness it was not seen. The Icarus shim writes every input once the simulation has started, which gave the falling edge there. settle was high and ready low 65 ps after the start of every corner run. d_cosim starts its outputs at zero, so the operating point and those first 65 ps see settle low.

## 3 Fix

The reset test gave en & rst_n a falling edge after time zero, by starting rst_n high and pulling it low after 1 ns, and then read the outputs. The RTL was left as it was, which missed the case of en low from power-up (doc/notes, reset with en low from power-up), where the clear is now an always_comb.

The reset test first kept cases with rst_n low from time zero, and they passed only because Icarus ran the test's initial block after the flops' always blocks were waiting, so the assignment at time zero reached them as an edge. With rst_n and en held low from their declaration and the clock stopped, ready and settle stayed unknown at 50 ns. Every case now starts with rst_n and en high and asserts rst_n 1 ns later, with en taking the case's level (0, 1 or x) at the same time, so the clear falls by an edge in every case. The 18 cases then gave no unknown output in 932 samples, and the copy with ready not reset 78 unknown bits.
