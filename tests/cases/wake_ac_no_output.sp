* ============================================================================
* wake_ac_no_output.sp    .ac reference with no rf_out node
* ============================================================================
* expect-fail
* expect-missing gain_ac_db

vs    src     0       dc 0 ac 1
rs    src     out     50
rl    out     0       50

.include $ROOT/benches/measure/wake_ac.inc

.end
