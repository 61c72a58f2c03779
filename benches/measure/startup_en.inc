* ============================================================================
* startup_en.inc    Start-up time from EN with the supply up
* ============================================================================
*
* Needs: supply source vdd, enable node en driven from a source whose DC
* value enables the macro and whose transient starts low, and the control
* variables run_stop and final_start (s), reference_node and reference_floor
* (V), a node that stands above the floor only while the reference runs.
* The running current is taken from the enabled operating point, which is
* refused unless the node shows the running state.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Enabled operating point
* ----------------------------------------------------------------------------

* The operating point takes each source's DC value and the transient its
* value at time zero, so this point is enabled and the transient is not.
op
let supply_volts = v(vdd)
set supply_volts = "$&supply_volts"
let running = -i(vdd)
let reference = v($reference_node)
set running = "$&running"
set reference = "$&reference"

let running_ma = $running * 1e3
echo "running_ma = $&running_ma"

* ----------------------------------------------------------------------------
* EN edge out of power-down
* ----------------------------------------------------------------------------

if $reference < $reference_floor
  echo "startup_en: the enabled operating point is not the running state, no start-up time"
else
  tran 0.1n $run_stop

  let supply = -i(vdd)
  let half = $supply_volts / 2
  meas tran en_edge when v(en)=half rise=1
  meas tran final avg supply from=$final_start to=$run_stop
  let ratio = final / $running
  echo "final_ratio = $&ratio"

* A time is only read once the run has reached the running current
  if abs(ratio - 1) > 0.1
    echo "startup_en: the final current is not the running current, no start-up time"
  else
    let threshold = 0.9 * $running
    meas tran crossing when supply=threshold cross=last
    let start_ns = (crossing - en_edge) * 1e9
    echo "start_ns = $&start_ns"
  end
end
.endc
