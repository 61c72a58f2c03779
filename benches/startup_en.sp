* ============================================================================
* startup_en.sp    Bias start-up from EN with the supply up
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* EN rises at ten. SETTLE falls 140 ns later, the earliest that guava_seq
* lets it fall (EN just before a clock edge, then SETTLE_CYCLES periods).
.param cc      = 100p
.param ten     = 20n
.param tsettle = {ten + 140n}

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* ----------------------------------------------------------------------------
* EN and SETTLE through kit buffers
* ----------------------------------------------------------------------------

* The DC values hold the enabled state for the operating point, and the
* transient starts from power-down with EN low and SETTLE high.
ven   en_in      0  dc {vdd} pwl(0 0 {ten} 0 {ten + 0.5n} {vdd})
xen   en         en_in      vctl  0  sg13g2_buf_2
vset  settle_in  0  dc 0 pwl(0 {vdd} {tsettle} {vdd} {tsettle + 0.5n} 0)
xset  settle     settle_in  vctl  0  sg13g2_buf_2


* n1 is the gate of the reference's NMOS mirror, near 0.5 V while it runs and
* at VSS in its zero-current state.
.control
set run_stop        = 520e-9
set final_start     = 420e-9
set reference_node  = xdut.xbias.n1
set reference_floor = 0.2
.endc

.include $ROOT/benches/measure/startup_en.inc

.end
