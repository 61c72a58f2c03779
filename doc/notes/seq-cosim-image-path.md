# d_cosim image path

## 1 Design

The d_cosim model in the guava_seq_cosim harness names the Icarus image that `make seq-cosim` builds, as `$ROOT/build/seq/guava_seq.vvp`. The token `$ROOT` is replaced by the absolute project root before ngspice reads the harness. vvp opens the image relative to the working directory of ngspice, which is the run folder of the bench, so a path relative to the deck cannot work.

## 2 Failure

Two cases were run with ngspice 45, and the table gives what vvp was asked to open.

| case | path handed to vvp |
|---|---|
| `$ROOT` left in the text, with ROOT exported | `$root/build/seq/guava_seq.vvp` |
| root replaced, root with capitals (`/tmp/.../Proj_Upper`) | `/tmp/.../proj_upper/build/seq/guava_seq.vvp` |

ngspice expands environment variables in `.include` paths but not inside a model string, and it lowercases the string. A string parameter set with `.param` is lowercased too. In both cases vvp printed "Unable to open input file" and d_cosim only warned of "mismatched XSPICE/co-simulator input counts: 3/0". The run went on to the end with ready and settle held low.

## 3 Fix

`$ROOT` must be replaced in the text of the harness itself, not only in the deck that includes it. The project root must be lowercase, and `make seq-cosim` stops with a message when it is not. Because a missing image passes silently, every bench that uses the harness must check that the sequencer runs, by measuring a ready or settle edge or by reading settle at VDD while EN is low, so that a dead sequencer fails a measure.
