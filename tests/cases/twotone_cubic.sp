* twotone_cubic.sp    twotone measure on a cubic, IIP3 = sqrt(4/3 * 3/25) = 0.4 V
* expect pin1_dbm -30.0 0.01
* expect pin2_dbm -25.0 0.01
* expect gain1_db 15.4976 0.01
* expect im3_low1_dbc -51.9758 0.02
* expect im3_high1_dbc -51.9758 0.02
* expect iip3_1_dbm -4.0121 0.02
* expect iip3_2_dbm -4.0836 0.02
* expect im3_slope 3.0 0.01
* expect iip3_dbm -4.0836 0.02

* The ideal intercept is 0.16/400 W (-3.98 dBm). The measured one sits a
* little below because the cubic also compresses the fundamentals.
vtone1 a    0  dc 0 sin(0 0 1e9)
vtone2 src  a  dc 0 sin(0 0 1.02e9)
brf    rf_out 0 v = 3*v(src) - 25*v(src)*v(src)*v(src)

.include $ROOT/benches/measure/twotone.inc
.end
