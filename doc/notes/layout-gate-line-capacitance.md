# Capacitance of wide gate lines in the bias strip

## 1 Design

G4 and G3 reach their switches and resistors on the bias strip's Metal3 lines through Metal4 lanes with one cut at each end. To lower their resistance, the lines were drawn 1.6 um tall, the lanes 0.7 um to 2 um wide with via arrays, and the switches with three contact columns.

## 2 Failure

G4 went from 87.9 ohm to 45.6 ohm and G3 from 91.1 ohm to 45.5 ohm, still far above the 5 ohm that the single head contact of R_GX and R_GY already rules out (doc/notes, contacts in the rppd heads). G4 gained 3.5 fF and G3 2.7 fF. Both nodes follow the driver's input through C_X and C_Y as capacitive dividers, and the gain at fast_hot with capacitance only fell from 12.13 dB to 12.04 dB (`signoff sim signoff/guava_front.toml ac --corner fast_hot --samples 0`).

## 3 Fix

The bias strip's lines, lanes and switches were drawn as before. G4 returned to 22.9 fF and the gain at fast_hot to 12.12 dB on the same run.
