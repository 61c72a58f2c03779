* twotone_fixed_spurs.sp    twotone measure on a linear stage with fixed spurs
* expect-fail

* The products do not grow with the tones, so the slope is near 0
vtone1 a    0  dc 0 sin(0 0 1e9)
vtone2 src  a  dc 0 sin(0 0 1.02e9)
brf    b    0  v = 3*v(src)
vlow   c    b  dc 0 sin(0 1e-4 0.98e9)
vhigh  rf_out c dc 0 sin(0 1e-4 1.04e9)

.include $ROOT/benches/measure/twotone.inc
.end
