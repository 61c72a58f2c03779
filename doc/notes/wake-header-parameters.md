# Corner parameters in the wake command bench

## 1 Design

The sign-off tool writes the corner's header for a command bench with `.param vdd=...` and, for a row with extra values, lines such as `.param cc=300p` or `.param ten=110.5n`. The wake runner includes this header at the top of each deck it builds.

## 2 Failure

ngspice keeps the last definition of a parameter. A deck that set `.param cc=300p` and then `.param cc = 100p` ran at 100 pF, and the reverse order ran at 300 pF. With the header only at the top, the wake deck's own defaults (cc = 100p, ten = 109.5n) would have replaced every row's values without any message.

## 3 Fix

wake.py appends the header's `.param` lines after the deck body, as the tool does for plain decks. The runner test wake_chain sets a parameter in a stand-in header against a different default in the deck and checks the gain that follows from the header's value.
