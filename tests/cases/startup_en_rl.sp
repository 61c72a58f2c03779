* startup_en_rl.sp    EN start-up measure on a load with a known time constant
* expect start_ns 115.13 0.3
* expect final_ratio 1.0 0.001
* expect running_ma 1.2 0.001

* EN crosses half the supply at 20.05 ns and switches the far end of R and L
* to ground, so the current rises with L/R = 50 ns. It reaches 90% 50 ns
* times ln(10) = 115.13 ns after the EN edge.
vdd   vdd  0  1.2
ven   en   0  dc 1.2 pwl(0 0 20n 0 20.1n 1.2)
rl    vdd  a  1k
ll    a    b  50u
bsw   b    0  v = 1.2 - v(en)
.control
set reference_node = en
set reference_floor = 0.6
set run_stop = 800e-9
set final_start = 700e-9
.endc

.include $ROOT/benches/measure/startup_en.inc
.end
