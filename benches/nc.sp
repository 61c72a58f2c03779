* ============================================================================
* nc.sp    Noise-cancellation rejection at 1 GHz and 2.5 GHz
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

vs    src   0  dc 0
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* Test currents: across M1 from drain X to source RF_IN, and into RF_IN
ich   xdut.xcore.x  rf_in  dc 0 ac 0
iin   0             rf_in  dc 0 ac 0

.include $ROOT/benches/measure/nc.inc

* ----------------------------------------------------------------------------
* Datasheet curves
* ----------------------------------------------------------------------------

* With plot_data = 1 the rejection over a wider band is written to
* plot_nc.txt, after the figures. nc.inc leaves iin on and ich off.
.control
if plot_data > 0.5
  ac lin 491 0.1e9 5e9
  let signal_wide = vm(rf_out)
  set signal_plot = $curplot
  alter iin ac = 0
  alter ich ac = 1
  ac lin 491 0.1e9 5e9
  let rejection = 20 * log10({$signal_plot}.signal_wide / vm(rf_out))
  set wr_singlescale
  set wr_vecnames
  wrdata plot_nc.txt rejection
  echo "plots: wrote plot_nc.txt"
end
.endc

.end
