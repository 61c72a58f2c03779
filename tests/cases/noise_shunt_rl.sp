* noise_shunt_rl.sp    noise measure, worst at the bottom of the band
* expect nf_db 2.8107 0.01

vs   src  0   dc 0 ac 1
rs   src  sn  50 temp=-10.15
rp   sn   p   50 temp=-10.15
lp   p    0   5n
e1   rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
