* ============================================================================
* wake_ac.sp    Enabled 1 GHz gain reference for the wake bench
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

* The circuit is that of the wake bench with EN held high and SETTLE low,
* which is the state that the sequencer leaves after wake-up.
vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

vs    src   0  dc 0 ac 1
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

.include $ROOT/benches/measure/wake_ac.inc

.end
