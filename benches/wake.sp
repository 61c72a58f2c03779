* ============================================================================
* wake.sp    Wake-up of the whole macro under the sequencer
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $ROOT/benches/include/guava_seq_cosim.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The clock rises through VDD/2 at 10 ns + k*20 ns. The default EN time is
* 0.5 ns before the edge at 110 ns.
.param cc        = 100p
.param ten       = 109.5n
.param plot_data = 0
.csparam plot_data = {plot_data}

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

vdd   vdd   0  {vdd}
vctl  vctl  0  {vdd}

vs    src   0  dc 0 sin(0 2m 1G)
rs    src   sn 50
cc    sn    rf_in  {cc}

xdut  vdd 0 rf_in rf_out en settle guava_front
xload rf_out 0 mixer_load

* ----------------------------------------------------------------------------
* Clock, reset and enable
* ----------------------------------------------------------------------------

vclk  clk_src  0  pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
rclk  clk_src  clk  50

vrst  rst_src  0  pwl(0 0 19.9n 0 20.1n {vdd})
rrst  rst_src  rst_n  1k

* EN starts low, so the operating point is the power-down state
ven   en_src   0  pwl(0 0 {ten - 0.25n} 0 {ten + 0.25n} {vdd})
ren   en_src   en  1k

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

xseq  clk rst_n en ready settle vctl 0 guava_seq_cosim

.control
set wake_stop     = 700e-9
set wake_max_step = 20e-12
if plot_data > 0.5
  set wake_plot_file = plot_wake.txt
end
.endc

.include $ROOT/benches/measure/wake.inc

.end
