* ============================================================================
* power.sp    Enabled supply power from a transient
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

.control
set num_threads=1
set window_start = 200e-9
set window_stop = 300e-9
tran 0.2n 300n
.endc

.include $ROOT/benches/measure/supply.inc

.control
let pdc_mw = supply_power * 1e3
echo "pdc_mw = $&pdc_mw"
.endc

.end
