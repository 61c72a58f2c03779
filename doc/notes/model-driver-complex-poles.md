# Complex driver poles at the fast corners

## 1 Failure

The first fit of the driver ratio -v_y/v_g4 solved the linearised form H(f)(1 + a1 s + a2 s^2) = b0 + b1 s over 0.3 GHz to 3 GHz. It gave real poles at typ, slow_hot and slow_cold (5.3 GHz and 7.5 GHz at typ), but a complex pair at fast_cold and fast_hot, and the model bench stopped there with no figure.

## 2 Cause

At the fast corners the lead pole of the bypassed source resistor and the Y pole lie close together, near 7.4 GHz, more than twice the top of the fit band. The linearised fit weights the band unevenly, and a slightly underdamped pair fits the in-band ratio as well as two close real poles do. The model steps each pole as a real first-order section, so it cannot take the pair.

## 3 Fix

The two poles are searched over real values from 1 GHz to 1 THz in log frequency, a grid followed by a pattern search, with the gain and zero solved by least squares at each pair. A fit whose rms error exceeds 0.5% of the ratio is refused. At fast_hot the fit gives 3.87 GHz for the zero and 7.39 GHz and 7.48 GHz for the poles, and the fitted magnitude at 1 GHz is within 0.01% of the ratio. The case model_lead_complex, a resonance with a Q of 3 at 2 GHz, must still be refused.
