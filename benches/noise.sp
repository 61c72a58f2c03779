* ============================================================================
* noise.sp    Noise figure from 0.5 GHz to 2.5 GHz
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

* The source resistor is held at 290 K at every corner. In ngspice 45 a
* resistor's noise temperature is its instance temp plus 300.15 K, so
* temp=-10.15 gives 290 K.
vs    src   0  dc 0 ac 1
rs    src   sn 50 temp=-10.15
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

.include $ROOT/benches/measure/noise.inc

.end
