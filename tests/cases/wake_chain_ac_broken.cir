* ============================================================================
* wake_chain_ac_broken.cir    .ac reference deck that measures nothing
* ============================================================================

.param level = 1.5

vs    in   0  dc 0 ac 1
xamp  in   rf_out  ideal_amp

.include $ROOT/benches/measure/wake_ac.inc

.end
