* ============================================================================
* wake_larger_ac.sp    Error against the .ac gain is the larger
* ============================================================================
* expect ready_ns 220 0.01
* expect gain_ready_db 13.9794 0.002
* expect gain_final_db 13.6248 0.002
* expect gain_err_ac_db 1.97940 0.002
* expect gain_err_late_db 0.35458 0.002
* expect gain_err_db 1.97940 0.002

* Gain 2.5 at READY and 2.4 from 500 ns, against a reference of 12 dB
vdd     vdd     0  1.2
vs      src     0  dc 0 sin(0 2m 1G)
brf     rf_out  0  v = 0.4 + v(src) * (time < 500n ? 2.5 : 2.4)
ven     en      0  pwl(0 0 99.9n 0 100.1n 1.2)
vready  ready   0  pwl(0 0 319.9n 0 320.1n 1.2)
vsettle settle  0  pwl(0 1.2 239.9n 1.2 240.1n 0)

.control
set wake_stop       = 700e-9
set wake_max_step   = 20e-12
set wake_ac_gain_db = 12
.endc

.include $ROOT/benches/measure/wake.inc

.end
