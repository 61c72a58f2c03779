* noise_contributors_extracted.sp    fingers take the name of their schematic device
* post benches/noise_contributors.py tests/cases/noise_schematic
* expect share_1g_rs_pct 80.0 0.05
* expect share_1g_xstage_xra_pct 10.0 0.05
* expect share_1g_xstage_xrb_pct 10.0 0.05
* expect share_2g5_xstage_xra_pct 10.0 0.05
* expect-missing share_1g_xstage_x0_pct

* The circuit of noise_contributors_fingers.sp as an extraction names it,
* against the schematic of stage in noise_schematic/. The unit cell stands
* in for a kit device, whose library the script does not read.
.include $ROOT/tests/cases/noise_schematic/unit.cir

.subckt stage in
x0   in   mid  unit r=200
x1   mid  in   unit r=200
x2   mid  0    unit r=100
.ends stage

vs     src  0   dc 0 ac 1
rs     src  sn  50 temp=-10.15
xstage sn   stage
e1     rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
