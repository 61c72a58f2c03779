# Rejection over mismatch on the re-centred core

## 1 Design

nc_extracted holds the rejection of the CG channel noise at 1 GHz to at least 12 dB on the extracted core, for each of 20 mismatch samples at typ.

## 2 Failure

The first layout was signed off on a GDS drawn from the netlist before the re-centring (M3 of 8 fingers, M4 of 42 um). `signoff run` judges what lies in build/ and does not rebuild it. Drawn from the re-centred netlist (M3 of 12 fingers, M4 of 24 um, longer R_B and R_D), the same layout gives 11.07 dB on sample 12.

## 3 Fix

Not fixed. The lighter wiring of the second layout raises the worst sample to 11.99 dB (sample 7) and the rejection without mismatch to 17.17 dB, which is still 0.01 dB short. The balance is set by the schematic (g_m2 against g_m3·A_D·R_L·G_in), so the margin must come from there. `make layout` must run before `signoff run signoff/lna_core.toml`, as the signoff target of the Makefile does.
