* ============================================================================
* nc.sp    Noise-cancellation rejection at 1 GHz and 2.5 GHz
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* Test currents: across M1 from drain X to source RF_IN, and into RF_IN
ich   xdut.xcore.x  rf_in  dc 0 ac 0
iin   0             rf_in  dc 0 ac 0

.include $ROOT/benches/measure/nc.inc

.end
