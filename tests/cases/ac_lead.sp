* ac_lead.sp    ac measure where the gain rises above its 1 GHz value
* expect gain_db 7.1600 0.01
* expect flat_db 2.3427 0.01
* expect s11_db -9.5424 0.01

vs   src  0   dc 0 ac 1
rs   src  sn  50
rin  sn   0   100
e1   a    0   sn 0 3
r1   a    rf_out 1k
c1   a    rf_out 1.061032953945969e-13
r2   rf_out 0 1k

.include $ROOT/benches/measure/ac.inc
.end
