* noise_hot_source.sp    noise measure against a 380 K source resistor
* expect nf_db 1.1737 0.01

* The reference is always 290 K, so a hotter source reads 10 log10(380/290)
vs   src  0   dc 0 ac 1
rs   src  sn  50 temp=79.85
e1   rf_out 0 sn 0 1

.include $ROOT/benches/measure/noise.inc
.end
