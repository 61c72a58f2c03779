# rppd value under xschem 3.4.7

## 1 Design

The kit's rppd symbol computes the nominal resistance from w, l and b with the function `expr_eng()`. The result is shown as the R= annotation and is the value field of the symbol's LVS netlist format. The simulation format has no value field.

## 2 Failure

The kit's symbols are saved by xschem 3.4.8RC. xschem 3.4.7, the version installed, evaluates `expr()` but leaves `expr_eng()` as text. The R= annotation of each resistor showed the whole formula, a line that ran across the neighbouring devices, and a netlist written with `lvs_netlist` set carried the formula text as the resistor value. The simulation netlist was correct.

## 3 Fix

Every rppd instance in lna_core sets `value` to the kit's own formula inside `expr()`, which 3.4.7 evaluates. The annotation then shows the nominal value, and the LVS format carries a number. The table lists the values shown.

| resistor | w x l | nominal value |
|---|---|---|
| R_L | 2 um x 2.15 um | 313.7 ohm |
| R_B | 2 um x 1.92 um | 283.9 ohm |
| R_D | 8 um x 1.62 um | 61.4 ohm |
| R_GA | 0.5 um x 20 um | 10.42 kohm |
| R_GX, R_GY, R_FP | 0.5 um x 40 um | 20.69 kohm |

The override can be removed once the installed xschem knows `expr_eng()`.
