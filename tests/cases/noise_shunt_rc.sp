* noise_shunt_rc.sp    noise measure, worst at the top of the band
* expect nf_db 1.4036 0.01

vs   src  0   dc 0 ac 1
rs   src  sn  50 temp=-10.15
rp   sn   p   50 temp=-10.15
cp   p    0   1p
e1   rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
