# PWD for the kit's xschemrc

## 1 Design

The kit's xschemrc builds the default netlist folder from `$env(PWD)`. The lines after it handle PDK_ROOT and PDK, append the project's cell folder (XSCHEM_USER_LIBRARY_PATH) to the symbol search path and load the kit's DRC and menu scripts.

## 2 Failure

xschem was started on lna_core from an environment without PWD (`env -i`, with no shell in between). Its log held "can't read "env(PWD)": no such variable" at line 54 of the kit's xschemrc, yet xschem wrote the netlist and exited with status 0. The rest of the file was never read, so a parent schematic would not find the project's own symbols.

The exit status alone is not a reliable check either way. The table gives the status of xschem 3.4.7 in batch mode for each case that was run.

| case | exit status |
|---|---|
| clean netlist | 0 |
| open or undriven net | 10 |
| symbol not found, nets otherwise complete | 0 |
| xschemrc stopped at line 54 | 0 |
| schematic or rcfile not found | 1 |

## 3 Fix

The rule sets PWD to the project root for the call and writes a log with `-l`. It fails on a non-zero exit status and also when the log holds "error", "warning" or "not found", or the netlist holds "missing", "unconnected" or "error", and then deletes the netlist so that the next run repeats the check.
