* ============================================================================
* startup.inc    Start-up time after a supply ramp
* ============================================================================
*
* Needs: supply source vdd whose DC value is the full supply and whose
* transient ramps from zero, ending at the control variable ramp_end (s),
* and a run length of ramp_end plus at least 400 ns. The enabled current is
* taken from an operating point that is steered to the running state, so a
* reference that stays off after the ramp can never pass.

.control
set num_threads=1

op
let running = -i(vdd)
set running = "$&running"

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
.endc
