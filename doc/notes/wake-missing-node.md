# Missing output node in the wake measurement

## 1 Design

The wake measurement reads the nodes src, rf_out, vdd, en, ready and settle. A figure must not be printed when any of them is absent.

## 2 Failure

In a test deck with no rf_out node, every line of the gain loop failed with "no such vector", but the gains vector had been made beforehand and the loop index was left in the last element. The run printed gain_ready_db = 0, gain_final_db = 1 and gain_err_db = 13.98 and exited 0.

## 3 Fix

After the transient, the length of each required node is read into a vector that starts at zero, and a missing node ends the run with `quit 1` and no figure. A source with no 1 GHz tone also ends the run. The cases wake_no_output, wake_no_settle_node and wake_no_tone cover these.
