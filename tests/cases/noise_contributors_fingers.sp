* noise_contributors_fingers.sp    fingers that share their nets are one contributor
* post benches/noise_contributors.py
* expect share_1g_rs_pct 80.0 0.05
* expect share_1g_xstage_ra1_pct 10.0 0.05
* expect share_1g_xstage_rb_pct 10.0 0.05
* expect share_2g5_xstage_ra1_pct 10.0 0.05
* expect-missing share_1g_xstage_ra2_pct

* RA is drawn as two 200 ohm fingers in parallel, in series with RB (100 ohm)
* from sn to ground. With every resistor at one temperature the noise powers
* at sn are in the ratio 32 (rs) to 4 (rb) to 2 and 2 (the fingers), so the
* fingers together give 10%, as much as rb.
.subckt stage in
ra1  in   mid  200 temp=-10.15
ra2  mid  in   200 temp=-10.15
rb   mid  0    100 temp=-10.15
.ends stage

vs     src  0   dc 0 ac 1
rs     src  sn  50 temp=-10.15
xstage sn   stage
e1     rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
