# d_cosim image path

## 1 Design

The d_cosim model in the guava_seq_cosim harness names the Icarus image that `make seq-cosim` builds, `build/seq/guava_seq.vvp`. vvp opens the image relative to the working directory of ngspice, which is the run folder of the bench, so a path relative to the deck cannot work.

## 2 Failure

Two cases were run with ngspice 45, with the image named as `$ROOT/build/seq/guava_seq.vvp`, and the table gives what vvp was asked to open.

| case | path handed to vvp |
|---|---|
| `$ROOT` left in the text, with ROOT exported | `$root/build/seq/guava_seq.vvp` |
| root replaced, root with capitals (`/tmp/.../Proj_Upper`) | `/tmp/.../proj_upper/build/seq/guava_seq.vvp` |

ngspice expands environment variables in `.include` paths but not inside a model string, and it lowercases the string. A string parameter set with `.param` is lowercased too. In both cases vvp printed "Unable to open input file" and d_cosim only warned of "mismatched XSPICE/co-simulator input counts: 3/0". The run went on to the end with ready and settle held low.

## 3 Fix

The harness names the image by its bare file name, `guava_seq.vvp`, which has no capitals, and the wake bench copies the image from `build/seq` into its run folder before ngspice starts. The run folder itself may then lie on any path. A clone of the project in `/tmp/Path_Case/guava` was built with `make` and ran `signoff sim signoff/guava_front.toml wake --corner typ`, and READY rose 220.4 ns after EN (239.4 ns with EN 0.5 ns after a clock edge), as in a lowercase root.

Because a missing image passes silently, every bench that uses the harness must check that the sequencer runs, by measuring a ready or settle edge or by reading settle at VDD while EN is low, so that a dead sequencer fails a measure. The wake bench also stops with a message when the image has not been built.
