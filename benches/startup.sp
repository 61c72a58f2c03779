* ============================================================================
* startup.sp    Bias start-up from a supply ramp, EN tied high
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

* The supply ramps in 100 ns from an all-zero start. EN follows it through
* 1 kOhm, and SETTLE is high, as the sequencer holds it in reset.
vdd   vdd   0  dc {vdd} pwl(0 0 100n {vdd})
ren   vdd   en  1k
rset  vdd   settle_in  1k
xset  settle  settle_in  vdd  0  sg13g2_buf_1

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* n1 is the gate of the reference's NMOS mirror, near 0.5 V while it runs and
* at VSS in its zero-current state.
.control
set reference_node  = xdut.xbias.n1
set reference_floor = 0.2
set ramp_end = 100e-9
set run_stop = 600e-9
set final_start = 500e-9
.endc

.include $ROOT/benches/measure/startup.inc

.end
