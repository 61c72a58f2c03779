# Model gain with SETTLE high

## 1 Failure

With SETTLE high and the bias settled, the model's gain at 1 GHz was 0.79 dB (typ), 0.87 dB (slow_hot) and 0.70 dB (fast_hot) above the transistors. Each gate coupling had been fitted as a plain high-pass to the magnitude of v_g2/v_in, v_g4/v_x and v_g3/v_y with SETTLE high, over the same ratios with SETTLE low, and at typ each fit left 8 to 15 degrees more phase lead at 1 GHz than the transistors.

## 2 Cause

The phase error was not the main one. With RF_OUT held at typ, the three gate ratios taken as complex numbers at 1 GHz, with the two paths weighted by their currents, account for a fall of 1.07 dB in the short-circuit output current, whereas the transistors' current falls by 1.62 dB. The rest comes from the nodes that drive the couplings. A closed switch puts its coupling capacitor from that node to the bias line, so it loads RF_IN through C_A, X through C_X and Y through C_Y. The table gives the ratios at 1 GHz and typ.

| ratio | SETTLE low | SETTLE high | change (dB) |
|---|---|---|---|
| v_in/v_s | 0.569 | 0.542 | -0.42 |
| v_x/v_in | 3.563 | 2.943 | -1.66 |
| v_g4/v_x | 0.873 | 0.767 | -1.12 |
| v_y/v_g4 | 0.937 | 0.852 | -0.83 |
| v_g3/v_y | 0.834 | 0.690 | -1.64 |
| v_g2/v_in | 0.936 | 0.921 | -0.14 |

The output admittance moves by less than 0.05 dB between the two states.

## 3 Fix

The bench takes whole paths with SETTLE high (v_g2/v_s, v_g4/v_s and v_g3/v_g4), each over the same path with SETTLE low, and fits each in complex form from 0.7 GHz to 1.4 GHz as (KL + s TAU_S KH) / (1 + s TAU_S), with a low-frequency gain KL and a high-frequency gain KH. At typ the source-to-G4 path is 0.32 below and 0.78 above a 570 MHz corner, with 1.9% rms error. The model applies KH to the source of each gate while SETTLE is high and lets its w state carry the difference. The SETTLE-high error at typ fell from 0.79 dB to 0.04 dB.
