# Noise source temperature

## 1 Failure

The first noise measurement held the 50 ohm source resistor at 290 K with the instance parameter temp=16.85. Its known-answer test, a 50 ohm source into a noiseless buffer, read 0.39 dB instead of 0 dB. The source resistor's noise was that of 317 K at every circuit temperature from -40 C to 85 C.

## 2 Cause

In ngspice 45 the thermal noise of a resistor with an instance temp is computed at that temp plus 300.15 K, not plus 273.15 K. A source at temp=-10.15 reads exactly 290 K at -40 C, 27 C and 85 C.

## 3 Fix

The noise bench and the noise test cases set temp=-10.15 on the source resistor. The test case with a 380 K source (temp=79.85) reads 10 log10(380/290), so a change of this behaviour in a later ngspice fails the tests instead of shifting every noise figure.
