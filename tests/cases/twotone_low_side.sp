* twotone_low_side.sp    twotone measure with the 2f1-f2 product twice as strong
* expect im3_low1_dbc -45.9552 0.02
* expect im3_high1_dbc -51.9319 0.02
* expect im3_low2_dbc -35.8121 0.02
* expect im3_high2_dbc -41.6909 0.02
* expect iip3_1_dbm -7.0224 0.02
* expect iip3_2_dbm -7.0939 0.02
* expect im3_slope 3.0 0.01
* expect iip3_dbm -7.0939 0.02

* A cubic whose a^2*b term is doubled, with a and b the two tones
vtone1 a    0  dc 0 sin(0 0 1e9)
vtone2 src  a  dc 0 sin(0 0 1.02e9)
brf    rf_out 0 v = 3*v(src) - 25*(v(a)*v(a)*v(a) + 6*v(a)*v(a)*(v(src)-v(a)) + 3*v(a)*(v(src)-v(a))*(v(src)-v(a)) + (v(src)-v(a))*(v(src)-v(a))*(v(src)-v(a)))

.include $ROOT/benches/measure/twotone.inc
.end
