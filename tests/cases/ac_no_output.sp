* ac_no_output.sp    ac measure without an rf_out node must fail
* expect-fail

vs   src  0   dc 0 ac 1
rs   src  sn  50
rin  sn   0   100

.include $ROOT/benches/measure/ac.inc
.end
