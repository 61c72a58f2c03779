# Reset with en low from power-up

## 1 Design

Every flop of guava_seq is cleared (settle is set) asynchronously while en & rst_n is low. In RTL the flops enter their clear branch on the falling edge of that signal or on a clock edge while it is low. The kit's reset flops clear on the level.

## 2 Failure

With en low from its declaration (the powered-down state in which a chip starts), rst_n high at time zero and pulled low at 2 ns, and the clock stopped, ready and settle were unknown 1 ns after rst_n fell and stayed unknown until the first rising clock edge. With en already low, the fall of rst_n is no edge of the clear. The clear was a continuous assignment, and in Icarus 13 the flops saw no fall of it at time zero, so they were never cleared. The 18 reset cases all started with en and rst_n high and dropped them together at 1 ns, so none asserted reset while en was already low.

Twelve cases were added with en (0 or unknown) and rst_n (high and falling at 2 ns, or low) set by their declarations, with the clock running, stopped or unknown. On the RTL with the continuous assignment they gave 284 unknown output bits: 4 with the clock running and 16 with it stopped or unknown in each of the six cases with en low, and 4, 104 and 104 with en unknown and rst_n low from its declaration, where the counter stays unknown after release. With en unknown and rst_n falling at 2 ns the clear falls from x to 0, which is an edge, and those three cases passed.

## 3 Fix

Adding rst_n's own falling edge to each flop's event list, with the clear branch unchanged, gave known outputs, but read_slang, the flow's front end, rejects a second asynchronous signal on a flop ("multiple asynchronous loads unsupported", or "simple if-else pattern expected"). The clear is now an always_comb. It is evaluated once at time zero after every always block has started, so a clear that is low from power-up reaches the flops as an edge from x, and the gates are unchanged. The 30 cases give no unknown output in 1,564 samples, the copy with the continuous assignment gives 284 unknown bits (tests/cases, seq_clear_assign), and the flow gives the same slack as before (0.395 ns and 0.101 ns). rst_n need no longer fall after time zero.
