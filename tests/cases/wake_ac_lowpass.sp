* ============================================================================
* wake_ac_lowpass.sp    .ac reference gain through a 1 GHz pole
* ============================================================================
* expect gain_ac_db 16.9897 0.002

* Gain 2*V(rf_out)/V(src) is 10/sqrt(2) at the pole, 13.0 dB at 2 GHz
vs    src     0       dc 0 ac 1
rs    src     sn      50
rin   sn      0       50
e1    a       0       sn 0 10
rp    a       rf_out  1k
cp    rf_out  0       {1 / (2 * 3.14159265358979 * 1e9 * 1e3)}

.include $ROOT/benches/measure/wake_ac.inc

.end
