* ============================================================================
* wake_ac.inc    1 GHz gain at the enabled operating point
* ============================================================================
*
* Needs: source node src (ac 1) and output rf_out. Gain is 2*V(rf_out)/V(src).

.control
set num_threads=1

ac lin 1 1e9 1e9

let gain_ac_db = db(2 * v(rf_out) / v(src))
echo "gain_ac_db = $&gain_ac_db"

quit
.endc
