* ============================================================================
* noise.sp    Noise figure from 0.5 GHz to 2.5 GHz
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc        = 100p
.param plot_data = 0
.csparam plot_data = {plot_data}

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}
xctl  vctl  0  en  settle  control_static

* The source resistor is held at 290 K at every corner. In ngspice 45 a
* resistor's noise temperature is its instance temp plus 300.15 K, so
* temp=-10.15 gives 290 K.
vs    src   0  dc 0 ac 1
rs    src   sn 50 temp=-10.15
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

.include $ROOT/benches/measure/noise.inc

* ----------------------------------------------------------------------------
* Datasheet curves
* ----------------------------------------------------------------------------

* With plot_data = 1 a wider sweep is written to plot_nf.txt, after noise.raw
* and the figures. Its spectrum is plot noise3, behind the two of noise.inc.
.control
if plot_data > 0.5
  noise v(rf_out) vs lin 99 0.1e9 5e9 1
  setplot noise3
  let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
  set wr_singlescale
  set wr_vecnames
  wrdata plot_nf.txt nf
  echo "plots: wrote plot_nf.txt"
end
.endc

.end
