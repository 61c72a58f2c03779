# Main-path gain from the DC curve

## 1 Failure

The slope of the input stage's DC curve, v_x against RF_IN, is 3.738 at typ, while the ac ratio v_x/v_in is 3.642 from 50 MHz to 300 MHz and 3.563 at 1 GHz. A model that took A1 from the DC slope and only the X pole from the ac run was 2.7% high on the main path, about 0.12 dB at RF_OUT.

## 2 Cause

VB1 is decoupled by 8 cap_cmim units, but M1's gate capacitance still moves it by 2.1% of the RF_IN swing above about 20 MHz. The common-gate device then sees a smaller v_gs than at DC, where lna_bias holds VB1.

## 3 Fix

The model's voltage gains A1 and A_D and their poles come from fits of the ac node ratios over 0.3 GHz to 3 GHz, and each DC curve gives the cubic term in proportion to its own slope. g_m1', R_B and R_L still come from the DC curves (R_L from M1's gate sweep, in which the same current reaches X and RF_IN). The driver's DC slope and ac gain agree within 0.4%.
