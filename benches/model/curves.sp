* ============================================================================
* curves.sp    Stage transfer curves about the bias point
* ============================================================================

.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The macro with a DC offset source in each bias line between lna_bias and
* lna_core. With SETTLE high the bypass switches tie G2, G4 and G3 to their
* lines, so each offset sweeps one stage's input.
.subckt guava_front_offsets VDD VSS RF_IN RF_OUT EN SETTLE VB1 VBA VBD VBF VB1C VBAC VBDC VBFC
xcore VDD VSS RF_IN RF_OUT EN SETTLE VB1C VBAC VBDC VBFC VBP lna_core
xbias VDD VSS EN VB1 VBA VBD VBF VBP lna_bias
.ends guava_front_offsets

* ----------------------------------------------------------------------------
* Supply, holds and controls
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
ren   vctl  en  1k
xset  settle vctl vctl 0 sg13g2_buf_1

* RF_IN and RF_OUT are held at their operating levels, set from the control
* variables rf_in_op and rf_out_op
vin   rf_in   0  dc 0
vout  rf_out  0  dc 0

xdut  vdd 0 rf_in rf_out en settle vb1 vba vbd vbf vb1c vbac vbdc vbfc guava_front_offsets
vo1   vb1c  vb1  dc 0
voa   vbac  vba  dc 0
vod   vbdc  vbd  dc 0
vof   vbfc  vbf  dc 0

* The default reltol leaves up to 100 uV of scatter on a 1 V node, as much
* as the driver's cubic term over the sweep.
.option reltol=1e-6

.control
set num_threads=1
alter vin  dc = $rf_in_op
alter vout dc = $rf_out_op
let low  = $rf_in_op - 0.03
let high = $rf_in_op + 0.03
let out_low  = $rf_out_op - 0.06
let out_high = $rf_out_op + 0.06

* ----------------------------------------------------------------------------
* Sweeps, 3 mV steps over +-30 mV
* ----------------------------------------------------------------------------

* input stage from its source, then from its gate for R_L
dc vin $&low $&high 3m
wrdata input_source.txt v(xdut.xcore.x) i(vin)
dc vo1 -30m 30m 3m
wrdata input_gate.txt v(xdut.xcore.x) i(vin)

* driver
dc vod -30m 30m 3m
wrdata driver.txt v(xdut.xcore.y)

* M2 and M3 into the held RF_OUT
dc voa -30m 30m 3m
wrdata auxiliary.txt i(vout)
dc vof -30m 30m 3m
wrdata follower.txt i(vout)

* M2's gate and RF_OUT together, because M2's drain swings about four times
* its gate in antiphase and its current bends with both
dc voa -30m 30m 3m vout $&out_low $&out_high 6m
wrdata combiner.txt i(vout) v(rf_out)
.endc

.end
