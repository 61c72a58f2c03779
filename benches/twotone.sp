* ============================================================================
* twotone.sp    Two-tone intermodulation of the enabled macro at 1 GHz
* ============================================================================

.include $ROOT/netlist/guava_front.spice
.include $ROOT/benches/include/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param cc = 100p

* ----------------------------------------------------------------------------
* Supply, source and load
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vctl   vctl   0      {vdd}
xctl   vctl   0      en  settle  control_static

* Both tones start at zero from the operating point. twotone.inc sets their
* amplitudes for each level.
vtone1 tone   0      dc 0 sin(0 0 1.00e9)
vtone2 src    tone   dc 0 sin(0 0 1.02e9)
rs     src    sn     50
cc     sn     rf_in  {cc}

xdut   vdd 0 rf_in rf_out en settle guava_front
xload  rf_out 0 mixer_load

.include $ROOT/benches/measure/twotone.inc

.end
