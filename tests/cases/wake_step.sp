* ============================================================================
* wake_step.sp    Gain step one nanosecond after READY
* ============================================================================
* expect ready_ns 220 0.01
* expect gain_ready_db 9.54243 0.002
* expect gain_final_db 13.9794 0.002
* expect gain_err_ac_db 3.45757 0.002
* expect gain_err_late_db 4.43697 0.002
* expect gain_err_db 4.43697 0.002

* EN and READY cross VDD/2 at 100 ns and 320 ns on slow edges at 1.32 V,
* where a fixed 0.6 V threshold would read 0.36 ns more. The output carries
* an offset and a 1 mV/ns drift on top of a gain of 1.5, then 2.5 from 321 ns.
vdd     vdd     0  1.32
vs      src     0  dc 0 sin(0 2m 1G)
brf     rf_out  0  v = 0.4 + 1e6 * time + v(src) * (time < 321n ? 1.5 : 2.5)
ven     en      0  pwl(0 0 95n 0 105n 1.32)
vready  ready   0  pwl(0 0 319n 0 321n 1.32)
vsettle settle  0  pwl(0 1.32 239n 1.32 241n 0)

.control
set wake_stop       = 700e-9
set wake_max_step   = 20e-12
set wake_ac_gain_db = 13
.endc

.include $ROOT/benches/measure/wake.inc

.end
