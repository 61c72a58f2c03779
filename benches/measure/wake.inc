* ============================================================================
* wake.inc    Ready time and 1 GHz gain through wake-up
* ============================================================================
*
* Needs: the open-circuit 1 GHz source at node src, output rf_out, supply node
* vdd, and the nodes en, ready and settle. The control variables are wake_stop
* and wake_max_step (s), and wake_ac_gain_db, the gain of the .ac run at the
* enabled operating point. Gain is 2*V(rf_out)/V(src).
*
* With wake_plot_file set, the waveforms and the current of the supply source
* vdd are written to that file for the datasheet.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

set grid      = 5e-12
set tone      = 1e9
set window    = 1000
set half_lag  = 100

save v(src) v(rf_out) v(vdd) v(en) v(ready) v(settle)
if $?wake_plot_file
  save i(vdd)
end
tran $grid $wake_stop 0 $wake_max_step

* ----------------------------------------------------------------------------
* Edges and sequencer state
* ----------------------------------------------------------------------------

let wake_ok = 1
foreach node src rf_out vdd en ready settle
  let points = 0
  let points = length(v($node))
  if points < 2
    echo "wake: node $node is missing"
    let wake_ok = 0
  end
end
if wake_ok < 1
  quit 1
end

if $?wake_plot_file
  set wr_singlescale
  set wr_vecnames
  wrdata $wake_plot_file v(en) v(settle) v(ready) v(vdd) v(src) v(rf_out) i(vdd)
  echo "plots: wrote $wake_plot_file"
end

let vhalf = mean(v(vdd)) / 2
let last = length(time) - 1

* Each measure starts at -1, because a failed measure leaves the vector as it was
let t_en = -1
let t_ready = -1
meas tran t_en when v(en)=$&vhalf rise=1
meas tran t_ready when v(ready)=$&vhalf rise=1

if t_en < 0
  echo "wake: EN never rises"
  let wake_ok = 0
end
if t_ready <= t_en
  echo "wake: READY never rises after EN"
  let wake_ok = 0
end

* SETTLE must be high while EN is low and low at the end, and READY must
* stay high. A dead Icarus image only warns and leaves both outputs low.
if wake_ok
  let settle_at_en = -1
  meas tran settle_at_en find v(settle) at=$&t_en
  if settle_at_en < vhalf
    echo "wake: SETTLE is not high while EN is low, the sequencer did not run"
    let wake_ok = 0
  end
  if v(settle)[last] > vhalf
    echo "wake: SETTLE is still high at the end"
    let wake_ok = 0
  end
  if v(ready)[last] < vhalf
    echo "wake: READY is low at the end"
    let wake_ok = 0
  end
end

* The READY window ends at the edge, and the late window at the last sample
if wake_ok
  let ready_end = floor(t_ready / $grid)
  if ready_end - $window - $half_lag < 0
    echo "wake: READY rises too early for its gain window"
    let wake_ok = 0
  end
  let ready_ns = (t_ready - t_en) * 1e9
  set ready_ns = "$&ready_ns"
  set ready_end = "$&ready_end"
end

if wake_ok < 1
  quit 1
end

* ----------------------------------------------------------------------------
* 1 GHz gain in two windows
* ----------------------------------------------------------------------------

* Each window holds five whole periods on the 5 ps grid. Differencing with
* the sample half a period earlier doubles the tone and turns a linear drift
* into a constant, which the whole-period sum rejects.
linearize v(src) v(rf_out)

let ends = vector(2)
let ends[0] = $ready_end
let ends[1] = length(time) - 1
let gains = vector(2)

let k = 0
while k < 2
  let ib = ends[k]
  let ia = ib - $window + 1
  let phase = 2 * pi * $tone * time[ia,ib]
  let source = v(src)[ia,ib] - v(src)[ia-$half_lag,ib-$half_lag]
  let output = v(rf_out)[ia,ib] - v(rf_out)[ia-$half_lag,ib-$half_lag]
  let source_i = mean(source * cos(phase))
  let source_q = mean(source * sin(phase))
  let output_i = mean(output * cos(phase))
  let output_q = mean(output * sin(phase))
  let source_power = source_i^2 + source_q^2
  if source_power = 0
    echo "wake: no 1 GHz tone at src"
    quit 1
  end
  let ratio = sqrt((output_i^2 + output_q^2) / source_power)
  let gains[k] = 20 * log10(2 * ratio)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let ready_ns = $ready_ns
let gain_ready_db = gains[0]
let gain_final_db = gains[1]

echo "ready_ns = $&ready_ns"
echo "gain_ready_db = $&gain_ready_db"
echo "gain_final_db = $&gain_final_db"

* The error is the larger of two, against the .ac gain and against the late
* transient gain. The late gain alone would hide a tail still moving at the
* end of the run.
if $?wake_ac_gain_db
  let gain_ac_db = $wake_ac_gain_db
  let error_ac = abs(gain_ready_db - gain_ac_db)
  let error_late = abs(gain_ready_db - gain_final_db)
  let gain_err_db = error_ac
  if error_late > error_ac
    let gain_err_db = error_late
  end
  echo "gain_ac_db = $&gain_ac_db"
  echo "gain_err_ac_db = $&error_ac"
  echo "gain_err_late_db = $&error_late"
  echo "gain_err_db = $&gain_err_db"
else
  echo "wake: no .ac gain reference, gain_err_db is not measured"
  quit 1
end

quit
.endc
