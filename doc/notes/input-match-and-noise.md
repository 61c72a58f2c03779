# Input match against noise at slow_hot

## 1 Failure

After the re-centring of the follower current, S11 at slow_hot was -10.12 dB against the specification's -10 dB, and the noise figure at ss, 1.08 V, 85 C with bcs passives was 4.56 dB against 4.5 dB. The design target for both is a margin of 1 dB and 0.3 dB.

## 2 Cause

At slow_hot the input resistance is 79 to 83 ohm at 1 GHz (68 ohm at typ), and the input capacitance is 0.62 pF to 0.81 pF, most of it M2's gate and Miller capacitance through C_A. The constant-gm bias holds g_m1 R for rppd, so the real part follows rppd's absolute value (g_m1 is 0.78 of its typ value at slow_hot and 1.19 at fast_hot). A lower real part improves S11 but lowers the signal at RF_IN, which raises every noise term after it.

## 3 Attempts

Each attempt was run on the schematic at the binding corners with the ac, noise and nc benches.

| attempt | change | S11 at slow_hot | NF at slow_hot | NF at ss, bcs, 85 C |
|---|---|---|---|---|
| 1 | R_B 283 ohm to 332 ohm, RB1 scaled | -10.20 dB | 4.31 dB | 4.49 dB |
| 2 | as 1, M1 80 um to 100 um (MR1 scaled) | -10.34 dB at 1 GHz, worse at 2.5 GHz (-10.26 dB at fast_hot) | 4.37 dB | 4.56 dB |
| 3 | as 1, reference pair MNA and MNB at L = 0.13 um | g_m1 spread unchanged (0.80 and 1.22 of typ) | not run | not run |
| 4 | as 1, I2 up 6% with the power saved in the driver | -10.09 dB | 4.32 dB | 4.53 dB |

Attempts 2, 3 and 4 were reverted. Attempt 1 stays, with the driver change of the note on the X pole.

## 4 Result

S11 at slow_hot is -10.12 dB and the noise figure at the ss, bcs, 85 C crossing 4.56 dB on the schematic. The crossing's noise figure stays listed as unmet in the pending list, with these records. Closing both needs less capacitance at RF_IN, which in this topology is M2's Miller capacitance.
