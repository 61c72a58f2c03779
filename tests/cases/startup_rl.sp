* startup_rl.sp    start-up measure on a load with a known time constant
* expect start_ns 73.20 0.3
* expect startup_final_ratio 1.0 0.001

* The current through R and L settles with L/R = 50 ns after a 100 ns ramp.
* Its last crossing of 90% lies 50 ns times ln(4.325) = 73.20 ns after the ramp.
vdd   vdd  0  dc 1.2 pwl(0 0 100n 1.2)
rl    vdd  a  1k
ll    a    0  50u
.control
set reference_node = vdd
set reference_floor = 0.5
set ramp_end = 100e-9
set run_stop = 800e-9
set final_start = 700e-9
.endc

.include $ROOT/benches/measure/startup.inc
.end
