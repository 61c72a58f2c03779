* ac_lowpass.sp    ac measure on a known low-pass response
* expect gain_db 11.0721 0.01
* expect flat_db 3.1175 0.01
* expect s11_db -9.5424 0.01

vs   src  0   dc 0 ac 1
rs   src  sn  50
rin  sn   0   100
e1   a    0   sn 0 3
rp   a    rf_out 1k
cp   rf_out 0 {1/(2*3.14159265358979*2e9*1e3)}

.include $ROOT/benches/measure/ac.inc
.end
