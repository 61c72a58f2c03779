# Model couplings that block DC

## 1 Failure

With SETTLE low the model's couplings C_A, C_X and C_Y were flat, so a DC step on RF_IN passed to the gates of M2, M4 and M3 and moved RF_OUT for good. When the couplings were made high-passes with the gate resistors' time constants (10 ns to 60 ns), the two-tone records broke. Cases with nothing but a cubic on M2 refused their slopes (2.44 dB per dB instead of 3), and the -40 dBm products came out 60% high.

## 2 Cause

Two effects were found. The square terms rectify the tones, so every tone start gives X and Y a DC step, which the couplings now pass and then bleed away through the record. The 10 ns fade-in of the old bench was far too short for that. A lead of about ten time constants at the 2 ps step would have taken each model run from about 1 s to about 6 s, so the lead was first run on a 20 ps step. That left its own error. Each section of the model takes the value that the section before it held at the last update, so the chain lags RF_IN by a few steps, and the lag grows with the step. The slow coupling states carry a ripple of about 1/(omega tau) of their source, and when the step changed from 20 ps to 2 ps that ripple was suddenly out of phase by the change in lag. The error then decayed with the coupling's time constant through the record, and a longer hold did not change it.

## 3 Fix

With SETTLE low each w state now follows the mean of its source over the step with the gate resistor's time constant, as with the switches, so a DC step decays (cases model_step_dc_main and model_step_dc_auxiliary). The tone bench fades the tones in over 200 ns and holds them for 300 ns on a 10 ps step. The coarse tone is taken one step ahead, so that both staircases lag alike, and the last 100 ns before the record run on the 2 ps step, which is ten time constants of C_X and C_Y. The M2 cubic case then agrees with the flat couplings within 0.01%. A two-tone model run now takes about 2.8 s in vvp against 1.1 s before, and with two more gain runs the model bench takes about 30 s more CPU at each corner (78 s to 86 s) and the model tests about 6 minutes.

The 20 MHz difference products of the square terms now pass C_X and C_Y as the circuit's capacitors pass them, not whole. The cases with squares in the main path hold C_X and C_Y flat (TAU_GX and TAU_GY of 1 s) to keep their answers, and model_rnm_square_coupled sets C_X's corner at 20 MHz. It expects -5.408 dBm from a periodic solution of the same cascade with C_X applied exactly by frequency.
