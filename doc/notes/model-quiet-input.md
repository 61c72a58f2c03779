# Model wake-up with a quiet input

## 1 Failure

With RF_IN constant and EN rising, the model's RF_OUT stayed at its power-down level (3 uV at typ) until the next input event, and with SETTLE held high it stayed there for good. The transistors reach their operating point 25 ns to 77 ns after EN (startup_en), so a chip simulation that enables the macro before any signal arrives saw a dead output. The model also powered down below 1.08 V, the supply of the slow corners, so a droop of 1 mV there cleared its state.

## 2 Cause

The model advanced only in its always block on RF_IN, EN, SETTLE, VDD and VSS. Its bias envelope and every state are computed at those events, so with no event nothing moved. The power-down test used the lowest operating supply as its threshold.

## 3 Fix

A second process updates the model every T_TICK (1 ns) while it is awake. It is a plain delay loop after a wait on the awake flag, which Verilator runs with --timing, and an update at the same time as an input event changes nothing, because the step from the earlier update is zero. With a quiet input the four sections each take one update, so a step on RF_IN reaches RF_OUT about 3 ns later. The model now powers down below VDD_OFF, 1.0 V, which lies below the operating range. The cases model_step_quiet_wake, model_step_quiet_settle_held, model_step_brownout_awake (1.079 V) and model_step_brownout_off (0.99 V) hold both, and the model bench prints the time from EN to 90% of the operating level with a quiet input (model.wake_ns) beside the transistors' start-up time that sets T_WAKE.
