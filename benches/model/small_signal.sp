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
ren   vctl  en  1k

* SETTLE through a kit buffer, as control_static drives it, with the buffer
* input on a source that the control block raises for the SETTLE-high runs
vset  set_level  0  dc 0
rset  set_level  settle_in  1k
xset  settle  settle_in  vctl  0  sg13g2_buf_1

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
save v(vdd) v(src) v(sn) v(rf_in) v(rf_out) v(xdut.xcore.x) v(xdut.xcore.g4) v(xdut.xcore.y) v(xdut.xcore.g3) v(xdut.xcore.g2)

* ----------------------------------------------------------------------------
* Operating point and loaded gain
* ----------------------------------------------------------------------------

op
echo "rf_in_op_v = $&v(rf_in)"
echo "rf_out_op_v = $&v(rf_out)"
set vdd_level = "$&v(vdd)"

ac lin 1 1e9 1e9
let gain = db(2 * v(rf_out) / v(src))
echo "gain_tr_db = $&gain"

* Band edges of the flatness row
ac lin 1 0.3e9 0.3e9
let gain_low = db(2 * v(rf_out) / v(src))
echo "gain_tr_low_db = $&gain_low"
ac lin 1 2.5e9 2.5e9
let gain_high = db(2 * v(rf_out) / v(src))
echo "gain_tr_high_db = $&gain_high"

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

* The gate resistors set the coupling corners near 3 MHz to 15 MHz
ac dec 4 1e5 1e8
let k_a = v(xdut.xcore.g2) / v(rf_in)
let k_x = v(xdut.xcore.g4) / v(xdut.xcore.x)
let k_y = v(xdut.xcore.g3) / v(xdut.xcore.y)
wrdata ratios_coupling.txt k_a k_x k_y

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

* ----------------------------------------------------------------------------
* SETTLE high with the bias settled
* ----------------------------------------------------------------------------

alter vset dc = $vdd_level
alter @vs[acmag] = 1
alter @iout[acmag] = 0
ac lin 1 1e9 1e9
let gain_settle = db(2 * v(rf_out) / v(src))
echo "gain_settle_tr_db = $&gain_settle"

* The closed switches load RF_IN, X and Y through the coupling capacitors,
* so the SETTLE-high ratios span the stage before each coupling as well.
alter chold = 1
ac dec 20 5.01187e8 1.99527e9
let s_a = v(xdut.xcore.g2) / v(src)
let s_x = v(xdut.xcore.g4) / v(src)
let s_y = v(xdut.xcore.g3) / v(xdut.xcore.g4)
wrdata ratios_settle.txt s_a s_x s_y
.endc

.end
