* nc_swapped.sp    rejection measure with the channel path stronger
* expect rejection_db -6.8194 0.01
* expect rejection_2g5_db -2.1207 0.01

* Same network with the two test currents exchanged, which turns the sign
r1   rf_in 0  100
r2   x     0  90
c2   x     0  {1/(2*3.14159265358979*2e9*90)}
e1   a     0  rf_in 0 1
e2   rf_out a x 0 1
iin  x     rf_in dc 0 ac 0
ich  0     rf_in dc 0 ac 0

.include $ROOT/benches/measure/nc.inc
.end
