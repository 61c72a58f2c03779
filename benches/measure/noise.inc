* ============================================================================
* noise.inc    Noise figure over the band from .noise
* ============================================================================
*
* Needs: source vs at node src behind the 50 ohm resistor rs, whose noise
* must be at 290 K (temp=-10.15 in ngspice 45), output rf_out. The noise
* run comes first in the deck, so that its spectrum is plot noise1.

.control
set num_threads=1

noise v(rf_out) vs lin 21 0.5e9 2.5e9 1
setplot noise1

* inoise is referred to vs, so F is its density over the source's own
let nf = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max = vecmax(nf)
echo "nf_db = $&nf_max"

set filetype = ascii
write noise.raw
.endc
