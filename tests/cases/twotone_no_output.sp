* twotone_no_output.sp    twotone measure with no rf_out node
* expect-fail

vtone1 a    0  dc 0 sin(0 0 1e9)
vtone2 src  a  dc 0 sin(0 0 1.02e9)
brf    out  0  v = 3*v(src) - 25*v(src)*v(src)*v(src)

.include $ROOT/benches/measure/twotone.inc
.end
