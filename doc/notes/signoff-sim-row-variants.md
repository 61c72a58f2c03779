# Row variants in a curve run

## 1 Failure

The first curve run of the wake bench, `signoff sim signoff/guava_front.toml wake --corner typ --at plot_data=1`, started three wake transients at once instead of one. With a second simulation beside it, four heavy ngspice processes ran on a machine shared by other work, against a limit of two.

## 2 Cause

signoff sim runs a bench once for every combination of the `at` values of its rows. The wake bench feeds two rows with their own values (ten = 110.5n and cc = 300p), so one corner is three runs, and without -j signoff sim runs them all in parallel.

## 3 Fix

The curve runs pass -j 2. The wake curve comes from a bench of tools/guava_front-plots.toml that runs the same command as the wake bench but has no rows, so it is one run at typ. Its figures are those of the wake bench (ready_ns 220.38, gain_err_db 0.0155 at typ).
