* ============================================================================
* wake_chain_ac.cir    .ac reference deck for the wake runner tests
* ============================================================================

.param level = 1.5

vs    src  0  dc 0 ac 1
xamp  src  rf_out  ideal_amp

.include $ROOT/benches/measure/wake_ac.inc

.end
