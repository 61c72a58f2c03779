* ============================================================================
* pdown.sp    Power-down supply current
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

* The control buffers run from their own rail, so that only the macro's
* current is read.
vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}

* EN is held low from the start, so the transient begins at the power-down
* operating point with RF_IN and the board capacitor at their lasting level.
* SETTLE is high, as the sequencer holds it while EN is low.
ren   0     en  1k
rset  vctl  settle_in  1k
xset  settle  settle_in  vctl  0  sg13g2_buf_1

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

.control
set num_threads=1
set window_start = 1e-6
set window_stop = 2e-6
tran 10n 2u
.endc

.include $ROOT/benches/measure/supply.inc

.control
let ipd_ua = supply_mean * 1e6
let rf_in_mv = v(rf_in)[length(v(rf_in)) - 1] * 1e3
echo "ipd_ua = $&ipd_ua"
echo "pd_rf_in_mv = $&rf_in_mv"
.endc

.end
