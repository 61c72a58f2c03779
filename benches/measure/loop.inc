* ============================================================================
* loop.inc    Loop gain, crossover and phase margin
* ============================================================================
*
* Needs: a test source of ac 1 in series inside the loop, and the control
* variables loop_drive (the node it drives) and loop_return (the node the
* loop brings back). The loop gain is -V(return)/V(drive), so it is positive
* at DC for negative feedback.

.control
set num_threads=1

op
ac dec 40 1e4 1e10

let loop_gain = -v($loop_return) / v($loop_drive)
let loop_mag = abs(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let dc_gain_db = db(loop_mag[0])
echo "dc_gain_db = $&dc_gain_db"

* A loop below unity gain at DC has no crossover and no phase margin
if dc_gain_db > 0
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at_crossover find loop_phase at=crossover
  let pm_deg = 180 + phase_at_crossover
  let ugf_mhz = crossover / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "loop: the loop gain is below unity at DC"
end
.endc
