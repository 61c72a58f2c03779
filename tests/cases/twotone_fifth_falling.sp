* twotone_fifth_falling.sp    twotone measure with IM3 growing slower than cubic
* expect iip3_1_dbm -3.8717 0.02
* expect iip3_2_dbm -3.6184 0.02
* expect im3_slope 2.8726 0.01
* expect iip3_dbm -3.8717 0.02

vtone1 a    0  dc 0 sin(0 0 1e9)
vtone2 src  a  dc 0 sin(0 0 1.02e9)
brf    rf_out 0 v = 3*v(src) - 25*v(src)*v(src)*v(src) + 475*v(src)*v(src)*v(src)*v(src)*v(src)

.include $ROOT/benches/measure/twotone.inc
.end
