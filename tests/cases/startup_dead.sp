* startup_dead.sp    a load that is on at the operating point but stays off
* expect-missing start_ns
* expect startup_final_ratio 0.0 0.001

* The control source is high for the operating point and low in the
* transient, as a reference that never starts would be.
vdd   vdd  0  dc 1.2 pwl(0 0 100n 1.2)
vctl  ctl  0  dc 1 pwl(0 0 1 0)
gload vdd  0  cur='1m * v(ctl)'
.control
set reference_node = ctl
set reference_floor = 0.5
set ramp_end = 100e-9
set run_stop = 600e-9
set final_start = 500e-9
.endc

.include $ROOT/benches/measure/startup.inc
.end
