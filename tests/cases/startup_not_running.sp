* startup_not_running.sp    an operating point off the running state is refused
* expect-missing start_ns
* expect-missing startup_final_ratio

* The load of startup_rl.sp, whose reference node sits at 0 V in the
* operating point, as a beta multiplier's would in its zero-current state.
vdd   vdd  0  dc 1.2 pwl(0 0 100n 1.2)
rl    vdd  a  1k
ll    a    0  50u
.control
set reference_node = a
set reference_floor = 0.5
set ramp_end = 100e-9
set run_stop = 800e-9
set final_start = 700e-9
.endc

.include $ROOT/benches/measure/startup.inc
.end
