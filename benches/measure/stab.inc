* ============================================================================
* stab.inc    Edwards-Sinsky stability factor over frequency
* ============================================================================
*
* Needs: two S-parameter ports (portnum 1 and 2, 50 ohm) on the device.
* mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21.
* mu above 1 means unconditional stability.

.control
set num_threads=1

sp dec 40 10e6 20e9

let s11 = s_1_1
let s12 = s_1_2
let s21 = s_2_1
let s22 = s_2_2
let delta = s11 * s22 - s12 * s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - delta * s11_conj) + mag(s12 * s21))
meas sp mu_lowest min mu
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
.endc
