* ============================================================================
* ac.inc    Gain, flatness and input match from one sweep
* ============================================================================
*
* Needs: source node src (ac 1) behind 50 ohm at node sn, output rf_out.
* Gain is 2*V(rf_out)/V(vs). S11 is taken at sn, looking into the board
* capacitor and the macro.

.control
set num_threads=1

ac lin 221 0.3e9 2.5e9

let gain = db(2 * v(rf_out) / v(src))
let zin = v(sn) * 50 / (v(src) - v(sn))
let s11 = db(abs((zin - 50) / (zin + 50)))

meas ac gain_1g find gain at=1e9
meas ac gain_hi max gain from=0.3e9 to=2.5e9
meas ac gain_lo min gain from=0.3e9 to=2.5e9
meas ac s11_max max s11 from=0.3e9 to=2.5e9

* Flatness is the larger excursion either side of the 1 GHz gain
let above = gain_hi - gain_1g
let below = gain_1g - gain_lo
let flat = above
if below > above
  let flat = below
end

echo "gain_db = $&gain_1g"
echo "flat_db = $&flat"
echo "s11_db = $&s11_max"
.endc
