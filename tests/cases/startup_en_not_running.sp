* startup_en_not_running.sp    an operating point off the running state is refused
* expect-missing start_ns
* expect-missing final_ratio

* The load of startup_en_rl.sp, whose reference node sits at 0 V in the
* operating point, as a beta multiplier's would in its zero-current state.
vdd   vdd  0  1.2
ven   en   0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
rl    vdd  a  1k
ll    a    b  50u
bsw   b    0  v = 1.2 - v(en)
.control
set reference_node = a
set reference_floor = 0.6
set run_stop = 800e-9
set final_start = 700e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
