* loop_three_pole.sp    a third pole must lower the phase margin
* expect dc_gain_db 40.0 0.01
* expect ugf_mhz 72.75 0.3
* expect pm_deg 28.88 0.3

vloop d  0  dc 0 ac 1
e1    a  0  d 0 -100
r1    a  b  1k
c1    b  0  159.154943p
e2    c  0  b 0 1
r2    c  m  1k
c2    m  0  1.59154943p
e3    n  0  m 0 1
r3    n  r  1k
c3    r  0  1.06103295p
.control
set loop_drive = d
set loop_return = r
.endc

.include $ROOT/benches/measure/loop.inc
.end
