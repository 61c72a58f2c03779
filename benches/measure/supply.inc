* ============================================================================
* supply.inc    Mean supply current over a window
* ============================================================================
*
* Needs: a transient that has run, supply source vdd, and the control
* variables window_start and window_stop in seconds. Leaves supply_mean (A)
* and supply_power (W) for the bench to print.

.control
let supply = -i(vdd)
meas tran supply_mean avg supply from=$window_start to=$window_stop
meas tran supply_volts avg v(vdd) from=$window_start to=$window_stop
let supply_power = supply_mean * supply_volts
.endc
