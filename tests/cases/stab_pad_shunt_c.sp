* stab_pad_shunt_c.sp    stability measure, lowest at the top of the sweep
* expect mu_min 1.45419 0.002

v1   p1  0   dc 0 ac 1 portnum 1 z0 50
ra   p1  0   150
rs   p1  p2  40
rb   p2  0   150
cb   p2  0   0.2p
v2   p2  0   dc 0 ac 0 portnum 2 z0 50

.include $ROOT/benches/measure/stab.inc
.end
