* loop_two_pole.sp    loop measure on a known two-pole loop
* expect dc_gain_db 40.0 0.01
* expect ugf_mhz 78.61 0.3
* expect pm_deg 52.56 0.3

* T = 100 / ((1 + jf/1 MHz) (1 + jf/100 MHz)), inverted on the way round
vloop d  0  dc 0 ac 1
e1    a  0  d 0 -100
r1    a  b  1k
c1    b  0  159.154943p
e2    c  0  b 0 1
r2    c  r  1k
c2    r  0  1.59154943p
.control
set loop_drive = d
set loop_return = r
.endc

.include $ROOT/benches/measure/loop.inc
.end
