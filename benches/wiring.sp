* ============================================================================
* wiring.sp    Operating point of the core for the wiring check
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  100p

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.control
set num_threads=1
set filetype=ascii
op
write wiring_op.raw
.endc

.end
