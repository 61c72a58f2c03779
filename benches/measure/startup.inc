* ============================================================================
* startup.inc    Start-up time after a supply ramp
* ============================================================================
*
* Needs: supply source vdd whose DC value is the full supply and whose
* transient ramps from zero, ending at the control variable ramp_end (s),
* a run length of ramp_end plus at least 400 ns, and the control variables
* reference_node and reference_floor (V), a node that stands above the floor
* only while the reference runs. The running current is taken from an
* operating point with EN high, and that point is refused unless the node
* shows the running state, so a reference that stays off after the ramp can
* never pass.

.control
set num_threads=1

op
let running = -i(vdd)
let reference = v($reference_node)
set running = "$&running"
set reference = "$&reference"

if $reference < $reference_floor
  echo "startup: the enabled operating point is not the running state, no start-up time"
else
  tran 0.1n $run_stop uic

  let supply = -i(vdd)
  meas tran final avg supply from=$final_start to=$run_stop
  let ratio = final / $running
  echo "startup_final_ratio = $&ratio"

* A time is only read once the run has reached the running current
  if abs(ratio - 1) > 0.1
    echo "startup: the final current is not the running current, no start-up time"
  else
    let threshold = 0.9 * $running
    meas tran crossing when supply=threshold cross=last
    let start_ns = (crossing - $ramp_end) * 1e9
    if start_ns < 0
      let start_ns = 0
    end
    echo "start_ns = $&start_ns"
  end
end
.endc
