* startup_en_dead.sp    a load that is on at the operating point but stays off
* expect-missing start_ns
* expect running_ma 1.0 0.001
* expect final_ratio 0.0 0.001

* The control source is high for the operating point and low in the
* transient, as a reference that never starts after EN would be.
vdd   vdd  0  1.2
ven   en   0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
vctl  ctl  0  dc 1 pwl(0 0 1 0)
gload vdd  0  cur = '1m * v(ctl)'
.control
set reference_node = en
set reference_floor = 0.6
set run_stop = 400e-9
set final_start = 300e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
