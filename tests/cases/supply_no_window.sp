* supply_no_window.sp    supply measure without its window must fail
* expect-fail

vdd   vdd  0  1.2
rload vdd  0  1.2k
.control
set num_threads=1
tran 0.1n 250n
.endc

.include $ROOT/benches/measure/supply.inc

.control
let supply_ma = supply_mean * 1e3
echo "supply_ma = $&supply_ma"
.endc
.end
