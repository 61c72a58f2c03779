* ============================================================================
* stab.sp    Two-port stability from 10 MHz to 20 GHz
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

* Port 2 is AC-coupled, so the 50 ohm termination leaves RF_OUT's bias alone
v1    p1    0  dc 0 ac 1 portnum 1 z0 50
cc    p1    rf_in  {cc}
xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load
cout  rf_out p2  1n
v2    p2    0  dc 0 ac 0 portnum 2 z0 50

.include $ROOT/benches/measure/stab.inc

.end
