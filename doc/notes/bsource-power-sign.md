# Power operator of a B source

## 1 Failure

The first known-answer case of the two-tone measurement drove a behavioural source v = 3*v(src) - 25*v(src)^3 and read a gain of 15.56 dB (20 log10 6) with IM3 near -178 dBc, as if the stage were linear. The expected figures were 15.50 dB and -51.98 dBc.

## 2 Cause

In ngspice 45 both x^y and x**y in a B source are computed from the magnitude of x, so v(src)^3 is |v(src)|^3. That term is even and makes only even-order products, and a two-tone test sees no third-order intermodulation at all. A DC operating point at a positive input hides the fault.

## 3 Fix

The test cases write odd powers as products (v(src)*v(src)*v(src)). The measurement itself does not depend on this, but every case that must produce IM3 is checked against its closed form.
