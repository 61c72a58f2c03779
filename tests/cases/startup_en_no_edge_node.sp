* startup_en_no_edge_node.sp    EN start-up measure without an en node must fail
* expect-fail

* The supply current starts at 30 ns, but the deck has no node en to time
* it from.
vdd   vdd  0  1.2
vctl  ctl  0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
iload vdd  0  dc 1m pwl(0 0 30n 0 31n 1m)
.control
set reference_node = ctl
set reference_floor = 0.6
set run_stop = 400e-9
set final_start = 300e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
