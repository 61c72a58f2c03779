* ============================================================================
* wake_chain_broken.sp    Runner fails when the .ac reference fails
* ============================================================================
* reference wake_chain_ac_broken.cir
* header    wake_chain_header.cir
* netlist   wake_chain_cells.cir
* expect-fail
* expect-missing gain_err_db

* The header sets level to 2.5 after the deck's own 1.5, and ideal_amp
* exists only in the stand-in cell netlist.
.param level = 1.5

vdd     vdd     0  1.2
vs      src     0  dc 0 sin(0 2m 1G)
xamp    src     mid  ideal_amp
brf     rf_out  0  v = 0.4 + v(mid) * (time < 500n ? 1.2 : 1.05)
ven     en      0  pwl(0 0 99.9n 0 100.1n 1.2)
vready  ready   0  pwl(0 0 319.9n 0 320.1n 1.2)
vsettle settle  0  pwl(0 1.2 239.9n 1.2 240.1n 0)

.control
set wake_stop       = 700e-9
set wake_max_step   = 20e-12
.endc

.include $ROOT/benches/measure/wake.inc

.end
