# lna_bias amplifier tail headroom

## 1 Design

The tail of the VBP amplifier is a PMOS current source. The input devices see ro and b2 between 0.33 V and 0.55 V, so the tail node sits about 0.8 V to 0.95 V above VSS.

## 2 Failure

A tail mirrored from the reference's gate line vp ran in triode at every corner. Its V_DS was 0.15 V to 0.29 V against a saturation voltage of 0.23 V to 0.43 V, and it delivered only 79% to 93% of its mirror ratio.

## 3 Cause

The reference's PMOS devices (8 um by 1 um at 50 uA) run at high overdrive, and every mirror on vp inherits that saturation voltage.

## 4 Fix

A separate line vl is set by a wide diode (MPL, 16 um by 0.5 um) fed by an NMOS mirror of n1 (MNL, 20 uA). The tail MT and the follower bias MVF mirror vl and saturate at 0.11 V to 0.19 V, which leaves the tail in saturation at every corner.
