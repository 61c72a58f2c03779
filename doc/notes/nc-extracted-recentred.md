# Rejection over mismatch on the re-centred core

## 1 Design

nc_extracted holds the rejection of the CG channel noise at 1 GHz to at least 12 dB on the extracted core, for each of 20 mismatch samples at typ.

## 2 Failure

The first layout was signed off on a GDS drawn from the netlist before the re-centring (M3 of 8 fingers, M4 of 42 um). `signoff run` judges what lies in build/ and does not rebuild it. Drawn from the re-centred netlist (M3 of 12 fingers, M4 of 24 um, longer R_B and R_D), the same layout gives 11.07 dB on sample 12.

## 3 Fix

The second layout raised the worst sample to 11.99 dB (sample 7), still short. The miss came from the main path's lag at X, which the auxiliary path does not have: the driver now has a source resistor R_S4 (36 ohm) bypassed by C_S4 (1.45 pF), whose zero near 3 GHz lifts A_D where the X pole takes it away, with R_D raised to keep the balance. With C_A at four units the rejection on the extracted core is 30.1 dB at typ without mismatch and 17.0 dB to 30.2 dB over the 20 samples (`signoff sim signoff/guava_front.toml nc --corner typ`). `make layout` must run before `signoff run signoff/lna_core.toml`, as the signoff target of the Makefile does, because `signoff run` judges what lies in build/ and does not rebuild it.
