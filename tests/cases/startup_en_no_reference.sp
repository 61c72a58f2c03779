* startup_en_no_reference.sp    EN start-up measure without its reference node must fail
* expect-fail

vdd   vdd  0  1.2
ven   en   0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
iload vdd  0  dc 1m pwl(0 0 30n 0 31n 1m)
.control
set run_stop = 400e-9
set final_start = 300e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
