* ============================================================================
* loop.sp    Replica loop on VBP, broken at the amplifier input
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

* loop.py puts the test source vloop between ro and the amplifier input
.control
set loop_drive = xdut.xbias.ro_drive
set loop_return = xdut.xbias.ro
.endc

.include $ROOT/benches/measure/loop.inc

.end
