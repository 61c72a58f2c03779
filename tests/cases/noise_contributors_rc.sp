* noise_contributors_rc.sp    contributor shares from a known noise spectrum
* post benches/noise_contributors.py
* expect share_1g_rs_pct 91.757 0.05
* expect share_1g_rp_pct 8.243 0.05
* expect share_2g5_rs_pct 72.384 0.05
* expect share_2g5_rp_pct 27.616 0.05

vs   src  0   dc 0 ac 1
rs   src  sn  50 temp=-10.15
rp   sn   p   50 temp=-10.15
cp   p    0   1p
e1   rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
