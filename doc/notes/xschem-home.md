# xschem home folder for netlisting

## 1 Design

`make netlists` runs xschem in batch mode (`-n -s -q -x`) on every cell schematic with the kit's xschemrc. xschem creates `$HOME/.xschem` at each start, copies its default xschemrc into it and records the schematic in `recent_files`.

## 2 Failure

The table gives what xschem 3.4.7 did with lna_core for each value of HOME.

| HOME | result |
|---|---|
| a writable folder | netlist written, exit status 0 |
| empty | netlist written, `.xschem` created at the file system root |
| a folder that does not exist | no netlist, exit status 1 |

## 3 Fix

The rule creates `build/xschem/home` and runs xschem with HOME set to it. A fresh checkout with an empty or read-only home therefore netlists, and nothing is written outside `build/`.
