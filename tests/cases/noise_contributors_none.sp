* noise_contributors_none.sp    contributor shares without a noise run must fail
* post benches/noise_contributors.py
* expect-fail

vs   src  0   dc 0 ac 1
rs   src  sn  50
e1   rf_out 0 sn 0 1
.control
op
.endc
.end
