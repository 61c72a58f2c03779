# One-point .ac sweep gives a scalar

## 1 Design

The wake reference deck runs `ac lin 1 1e9 1e9` to get the enabled gain at 1 GHz alone.

## 2 Failure

With a single frequency point, `db(2 * v(rf_out) / v(src))` is a scalar, and indexing it as `gain[0]` stopped with "indexing a scalar". The echo then printed `gain_ac_db = ` with no number, and the runner refused the reference at the first sign-off run.

## 3 Fix

The expression is assigned to gain_ac_db directly, with no index. The case wake_ac_lowpass checks the value on a known 1 GHz pole.
