* ============================================================================
* wake_chain_cells.cir    Stand-in cell netlist for the wake runner
* ============================================================================

.subckt ideal_amp in out
e1 out 0 in 0 {level}
.ends ideal_amp
