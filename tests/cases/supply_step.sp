* supply_step.sp    mean supply current over a window with a step inside it
* expect supply_ma 3.0 0.01
* expect supply_power_mw 3.6 0.01

* 1 mA from the start and 4 mA more from 150 ns, read from 100 ns to 200 ns
vdd   vdd  0  1.2
rload vdd  0  1.2k
gstep vdd  0  cur='4m * (time > 150n)'
.control
set num_threads=1
set window_start = 100e-9
set window_stop = 200e-9
tran 0.1n 250n
.endc

.include $ROOT/benches/measure/supply.inc

.control
let supply_ma = supply_mean * 1e3
let supply_power_mw = supply_power * 1e3
echo "supply_ma = $&supply_ma"
echo "supply_power_mw = $&supply_power_mw"
.endc
.end
