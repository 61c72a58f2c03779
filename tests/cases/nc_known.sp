* nc_known.sp    rejection measure on a known linear network
* expect rejection_db 6.8194 0.01
* expect rejection_2g5_db 2.1207 0.01

* The channel current leaves x and enters rf_in, so the two nodes move
* with opposite signs and the output subtracts them.
r1   rf_in 0  100
r2   x     0  90
c2   x     0  {1/(2*3.14159265358979*2e9*90)}
e1   a     0  rf_in 0 1
e2   rf_out a x 0 1
ich  x     rf_in dc 0 ac 0
iin  0     rf_in dc 0 ac 0

.include $ROOT/benches/measure/nc.inc
.end
