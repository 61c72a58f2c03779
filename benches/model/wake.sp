* ============================================================================
* wake.sp    Wake-up time and power-down level of RF_OUT
* ============================================================================

.include $ROOT/benches/startup_en.sp

* The transient of startup_en starts in power-down, and EN rises at 20 ns
.control
meas tran rf_out_pd find v(rf_out) at=10n
echo "rf_out_pd_v = $&rf_out_pd"
.endc

.end
