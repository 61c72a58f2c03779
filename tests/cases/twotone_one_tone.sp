* twotone_one_tone.sp    twotone measure with the second tone source missing
* expect-fail

vtone1 src  0  dc 0 sin(0 0 1e9)
brf    rf_out 0 v = 3*v(src) - 25*v(src)*v(src)*v(src)

.include $ROOT/benches/measure/twotone.inc
.end
