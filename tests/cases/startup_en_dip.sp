* startup_en_dip.sp    EN start-up measure takes the last 90% crossing
* expect start_ns 100.807 0.05
* expect final_ratio 1.0 0.001

* The load kicks to its full 1 mA for 10 ns after EN, falls back to 0.3 mA
* and ramps to 1 mA from 120 ns to 121 ns. The last 90% crossing is at
* 120.857 ns, 100.807 ns after EN crosses half the supply at 20.05 ns.
vdd   vdd  0  1.2
ven   en   0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
iload vdd  0  dc 1m pwl(0 0 30n 0 31n 1m 40n 1m 41n 0.3m 120n 0.3m 121n 1m)
.control
set reference_node = en
set reference_floor = 0.6
set run_stop = 400e-9
set final_start = 300e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
