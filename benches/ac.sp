* ============================================================================
* ac.sp    Small-signal gain, flatness, S11 and headroom
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc        = 100p
.param plot_data = 0
.csparam plot_data = {plot_data}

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

* ----------------------------------------------------------------------------
* Headroom table
* ----------------------------------------------------------------------------

* Devices are renumbered and split into fingers once lna_core is extracted,
* so the table reads node voltages and source currents only. Device currents
* are printed with probe_devices = 1, which needs the schematic (make devices).
.param probe_devices = 0
vprobe probe 0 {probe_devices}

.control
set num_threads=1
op

let x_rf_in   = v(xdut.xcore.x) - v(rf_in)
let mfb_drop  = v(xdut.xcore.fb)
let mhd_drop  = v(vdd) - v(xdut.xcore.hd)
let mhf_drop  = v(vdd) - v(xdut.xcore.hf)
let mng_vds   = v(xdut.vbp) - v(xdut.xbias.fg)
let mfg_drop  = v(xdut.xbias.fg)
let idd_ma    = -i(vdd) * 1e3

echo "op_rf_in_v = $&v(rf_in)"
echo "op_x_v = $&v(xdut.xcore.x)"
echo "op_x_minus_rf_in_v = $&x_rf_in"
echo "op_vb1_v = $&v(xdut.vb1)"
echo "op_y_v = $&v(xdut.xcore.y)"
echo "op_rf_out_v = $&v(rf_out)"
echo "op_vbp_v = $&v(xdut.vbp)"
echo "op_mng_vds_v = $&mng_vds"
echo "op_mfg_drop_v = $&mfg_drop"
echo "op_idd_ma = $&idd_ma"
echo "op_mfb_drop_v = $&mfb_drop"
echo "op_mhd_drop_v = $&mhd_drop"
echo "op_mhf_drop_v = $&mhf_drop"

* Follower current and the VBP driver's saturation margin
if v(probe) > 0.5
  let i2_ma      = @n.xdut.xcore.xm2.nsg13_lv_nmos[ids] * 1e3
  let i3_ma      = @n.xdut.xcore.xm3.nsg13_lv_nmos[ids] * 1e3
  let i5_ma      = @n.xdut.xcore.xm5.nsg13_lv_pmos[ids] * 1e3
  let mng_vdsat  = @n.xdut.xbias.xmng.nsg13_lv_nmos[vdss]
  let mng_margin = mng_vds - mng_vdsat
  echo "op_i2_ma = $&i2_ma"
  echo "op_i3_ma = $&i3_ma"
  echo "op_i5_ma = $&i5_ma"
  echo "op_mng_vdsat_v = $&mng_vdsat"
  echo "op_mng_margin_v = $&mng_margin"
end
.endc

.include $ROOT/benches/measure/ac.inc

* ----------------------------------------------------------------------------
* Datasheet curves
* ----------------------------------------------------------------------------

* With plot_data = 1 a wider sweep is written to plot_ac.txt in the run
* folder, after the figures, so that they stay as they were.
.control
if plot_data > 0.5
  ac lin 491 0.1e9 5e9
  let gain = db(2 * v(rf_out) / v(src))
  let zin = v(sn) * 50 / (v(src) - v(sn))
  let s11 = db(abs((zin - 50) / (zin + 50)))
  set wr_singlescale
  set wr_vecnames
  wrdata plot_ac.txt gain s11
  echo "plots: wrote plot_ac.txt"
end
.endc

.end
