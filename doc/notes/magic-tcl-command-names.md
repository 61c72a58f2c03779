# Procedure names in the Magic script

## 1 Design

layout/lna_core.tcl draws the switches and inverters of the bias strip with one procedure, first named `switch` after the devices it places.

## 2 Failure

Magic stopped with 'wrong # args: should be "switch name x"' at a line far from the procedure. A Tcl procedure replaces a built-in command of the same name, and `switch` is the Tcl command that the script and the kit's device generators use for every branch, so every later `switch` statement called the drawing procedure instead.

## 3 Fix

The procedure is named `bias_device`. New procedures of the script take names that are no Tcl or Magic command (`info commands NAME` in Magic returns nothing for a free name).
