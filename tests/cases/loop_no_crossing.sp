* loop_no_crossing.sp    a loop below unity gain has no phase margin
* expect dc_gain_db -6.02 0.01
* expect-missing pm_deg

vloop d  0  dc 0 ac 1
e1    a  0  d 0 -0.5
r1    a  r  1k
c1    r  0  159.154943p
.control
set loop_drive = d
set loop_return = r
.endc

.include $ROOT/benches/measure/loop.inc
.end
