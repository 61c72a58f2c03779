* ============================================================================
* wake_chain_header.cir    Stand-in corner header for the wake runner
* ============================================================================

.temp 27
.param vdd=1.2
.param level=2.5
