# Model ratios taken with RF_OUT loaded

## 1 Failure

The first model bench read the coupling and stage ratios (v_g3/v_y, v_g2/v_in and the rest) from the ordinary ac run, with RF_OUT swinging into the mixer model, and divided the combiner current by the output admittance measured with the source quiet. At typ that gave 12.54 dB against 12.88 dB on the transistors, so a third of the 0.5 dB allowed by the specification was gone before any fit.

## 2 Cause

RF_OUT swings about four times RF_IN in antiphase, and it reaches back into the gates. Through M3's gate capacitance it adds 0.058 of v_out to G3, which lifts v_g3/v_y from 0.834 to 0.926, and through C_gd2 it pulls v_g2/v_in from 0.936 down to 0.864. The output admittance driven at RF_OUT already holds the same feedback, so the loaded ratios counted it twice.

## 3 Fix

The forward ratios are taken with RF_OUT held at AC ground by a 1 F capacitor, and the output admittance with the source quiet, as in a Norton equivalent of the output. With the fitted transconductances of the DC curves, the short-circuit current then agrees with the one that ngspice reports to 0.2%, and the model gain at typ is 12.86 dB against 12.88 dB. The model's input divider uses the admittance of the same held run (C_IN 0.50 pF at typ), so it is not the input match that S11 sees, which carries M2's Miller capacitance.
