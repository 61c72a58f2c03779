* ============================================================================
* twotone.inc    Third-order intercept from two tones at two levels
* ============================================================================
*
* Needs: sine sources vtone1 (1.00 GHz) and vtone2 (1.02 GHz) in series from
* ground to node src, which is the open-circuit voltage of the 50 ohm source,
* and the output rf_out. Each tone's available power is V^2/(8*50), and the
* intercept is referred to it.

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------

set tone_1   = 1.00e9
set tone_2   = 1.02e9
set step     = 5e-12
set settle   = 50e-9
set window   = 100e-9

* Levels in dBm of available power for each tone
let levels = vector(2)
let levels[0] = -30
let levels[1] = -25

* The window holds two periods of the 20 MHz difference, so every tone and
* product falls on a bin of the rectangular DFT and leaks into no other.
let stop = $settle + $window
let samples = floor($window / $step + 0.5)
set stop = "$&stop"

let frequencies = vector(4)
let frequencies[0] = $tone_1
let frequencies[1] = $tone_2
let frequencies[2] = 2 * $tone_1 - $tone_2
let frequencies[3] = 2 * $tone_2 - $tone_1

let steps = vector(2)
let p_in = vector(2)
let gain = vector(2)
let im3_low = vector(2)
let im3_high = vector(2)
let p_im3 = vector(2)
let iip3 = vector(2)

save v(src) v(rf_out)

* ----------------------------------------------------------------------------
* One transient at each level
* ----------------------------------------------------------------------------

let level = 0
while level < 2
  let amplitude = sqrt(8 * 50 * 1e-3 * 10^(levels[level] / 10))
  set amplitude = "$&amplitude"
  alter @vtone1[sin] = [ 0 $amplitude $tone_1 ]
  alter @vtone2[sin] = [ 0 $amplitude $tone_2 ]

  * A fixed step from the operating point, so the run is counted in steps
  tran $step $stop 0 $step
  rusage trantime

  foreach node src rf_out
    let points = 0
    let points = length(v($node))
    if points < 2
      echo "twotone: node $node is missing"
      quit 1
    end
  end
  let steps[level] = length(time)

  linearize v(src) v(rf_out)
  let last = length(time) - 1
  let first = last - samples + 1
  if first < 0
    echo "twotone: the run is shorter than its window"
    quit 1
  end

  * DFT amplitudes of the source and the output at f1, f2, 2f1-f2, 2f2-f1
  let source = v(src)[first,last]
  let output = v(rf_out)[first,last]
  let source_amplitude = vector(4)
  let output_amplitude = vector(4)
  let k = 0
  while k < 4
    let phase = 2 * pi * frequencies[k] * time[first,last]
    let source_amplitude[k] = 2 * sqrt(mean(source * cos(phase))^2 + mean(source * sin(phase))^2)
    let output_amplitude[k] = 2 * sqrt(mean(output * cos(phase))^2 + mean(output * sin(phase))^2)
    let k = k + 1
  end
  if vecmin(source_amplitude[0,1]) <= 0
    echo "twotone: no tone at src"
    quit 1
  end
  if abs(20 * log10(source_amplitude[0] / source_amplitude[1])) > 0.1
    echo "twotone: the two tones at src are not equal"
    quit 1
  end
  if vecmin(output_amplitude) <= 0
    echo "twotone: no tone or product at rf_out"
    quit 1
  end

  * Available power of each tone, and IM3 against the neighbouring tone
  let power_1 = source_amplitude[0]^2 / (8 * 50)
  let power_2 = source_amplitude[1]^2 / (8 * 50)
  let p_in[level] = 10 * log10((power_1 + power_2) / 2 / 1e-3)
  let gain[level] = 20 * log10(2 * output_amplitude[0] / source_amplitude[0])
  let im3_low[level] = 20 * log10(output_amplitude[2] / output_amplitude[0])
  let im3_high[level] = 20 * log10(output_amplitude[3] / output_amplitude[1])
  let p_im3[level] = 10 * log10(output_amplitude[2]^2 + output_amplitude[3]^2)

  * The worse side sets the intercept
  let iip3[level] = p_in[level] - im3_low[level] / 2
  if im3_high[level] > im3_low[level]
    let iip3[level] = p_in[level] - im3_high[level] / 2
  end

  let level = level + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let steps1 = steps[0]
let steps2 = steps[1]
let pin1_dbm = p_in[0]
let pin2_dbm = p_in[1]
let gain1_db = gain[0]
let gain2_db = gain[1]
let im3_low1_dbc = im3_low[0]
let im3_low2_dbc = im3_low[1]
let im3_high1_dbc = im3_high[0]
let im3_high2_dbc = im3_high[1]
let iip3_1_dbm = iip3[0]
let iip3_2_dbm = iip3[1]

echo "steps1 = $&steps1"
echo "steps2 = $&steps2"
echo "pin1_dbm = $&pin1_dbm"
echo "pin2_dbm = $&pin2_dbm"
echo "gain1_db = $&gain1_db"
echo "gain2_db = $&gain2_db"
echo "im3_low1_dbc = $&im3_low1_dbc"
echo "im3_low2_dbc = $&im3_low2_dbc"
echo "im3_high1_dbc = $&im3_high1_dbc"
echo "im3_high2_dbc = $&im3_high2_dbc"
echo "iip3_1_dbm = $&iip3_1_dbm"
echo "iip3_2_dbm = $&iip3_2_dbm"

* A slope away from 3 means that the levels are not in the small-signal
* region or that numerical noise sets the products, so no intercept is given.
let im3_slope = (p_im3[1] - p_im3[0]) / (p_in[1] - p_in[0])
echo "im3_slope = $&im3_slope"
if abs(im3_slope - 3) > 0.3
  echo "twotone: IM3 slope $&im3_slope is not near 3, no intercept"
  quit 1
end

let iip3_dbm = vecmin(iip3)
echo "iip3_dbm = $&iip3_dbm"
.endc
