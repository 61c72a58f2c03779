* ============================================================================
* wake_ready_first.sp    READY rises before EN
* ============================================================================
* expect-fail

vdd     vdd     0  1.2
vs      src     0  dc 0 sin(0 2m 1G)
brf     rf_out  0  v = 0.4 + 2.5 * v(src)
ven     en      0  pwl(0 0 99.9n 0 100.1n 1.2)
vready  ready   0  pwl(0 0 49.9n 0 50.1n 1.2)
vsettle settle  0  pwl(0 1.2 239.9n 1.2 240.1n 0)

.control
set wake_stop       = 700e-9
set wake_max_step   = 20e-12
set wake_ac_gain_db = 13.9794
.endc

.include $ROOT/benches/measure/wake.inc

.end
