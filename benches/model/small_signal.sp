* ============================================================================
* small_signal.sp    Gain, node ratios and output admittance for the model
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

vs    src   0  dc 0 ac 1
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* Output drive for the admittance, and a capacitor that is raised to 1 F to
* hold RF_OUT at AC ground for the forward ratios
iout  0  rf_out  dc 0 ac 0
chold rf_out 0 1e-18

.control
set num_threads=1
save v(src) v(sn) v(rf_in) v(rf_out) v(xdut.xcore.x) v(xdut.xcore.g4) v(xdut.xcore.y) v(xdut.xcore.g3) v(xdut.xcore.g2)

* ----------------------------------------------------------------------------
* Operating point and loaded gain
* ----------------------------------------------------------------------------

op
echo "rf_in_op_v = $&v(rf_in)"
echo "rf_out_op_v = $&v(rf_out)"

ac lin 1 1e9 1e9
let gain = db(2 * v(rf_out) / v(src))
echo "gain_tr_db = $&gain"

* ----------------------------------------------------------------------------
* Forward ratios with RF_OUT held
* ----------------------------------------------------------------------------

* With RF_OUT at AC ground the ratios carry no feedback from the output,
* which the output admittance below already holds.
alter chold = 1
ac dec 20 1e8 1e10
let h_in = v(rf_in) / v(src)
let h_x  = v(xdut.xcore.x) / v(rf_in)
let k_x  = v(xdut.xcore.g4) / v(xdut.xcore.x)
let h_d  = v(xdut.xcore.y) / v(xdut.xcore.g4)
let k_y  = v(xdut.xcore.g3) / v(xdut.xcore.y)
let k_a  = v(xdut.xcore.g2) / v(rf_in)
let y_in = (v(src) - v(sn)) / 50 / v(rf_in)
wrdata ratios.txt h_in h_x k_x h_d k_y k_a y_in

* ----------------------------------------------------------------------------
* Output admittance with the source quiet
* ----------------------------------------------------------------------------

alter chold = 1e-18
alter @vs[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 1e9 1e9
let y_out = 1 / v(rf_out)
let g_out = real(y_out)
let b_out = imag(y_out)
echo "y_out_re = $&g_out"
echo "y_out_im = $&b_out"
.endc

.end
