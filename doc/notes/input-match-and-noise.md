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

The same trade was worked again on the extracted core (second layout, with the driver's degeneration), with `signoff sim signoff/guava_front.toml ac noise nc --corner slow_hot` (and fast_hot) after `make layout`, and the crossings with crossings/guava_front-crossings.toml.

| attempt | change | S11 slow_hot | S11 fast_hot | NF slow_hot |
|---|---|---|---|---|
| 5 | starting point, C_A six units, R_B 305 ohm | -9.90 dB | -9.85 dB | 4.58 dB |
| 6 | C_A four units (4.9 pF) | -10.10 dB | -10.16 dB | 4.64 dB |
| 7 | as 6, R_L 20% up and R_D 20% down, which lowers the driver's and R_L's noise | -9.82 dB | -9.55 dB | 4.57 dB |
| 8 | as 6, R_S4 and R_D lowered, which lightens the degeneration | -10.11 dB | -10.24 dB | 4.67 dB |
| 9 | as 6, SA and SAP halved again | -10.13 dB | -10.19 dB | 4.63 dB |
| 10 | as 6, the follower current 25% lower (MQS 6 um) | -10.16 dB | -10.18 dB | 4.63 dB, VBP at 8 mV at ss, bcs, 85 C |

Attempt 6 is the design. Splitting the input capacitance at slow_hot and 2.5 GHz on the schematic (M2's gate buffered, or its drain grounded) gave about 230 fF for M2's gate, 185 fF for its Miller part and 235 fF for the rest (M1, C_A's plate, the switches and the wiring), so M2's gate, which the gain needs, holds two thirds of it.

## 4 Result

Attempts 5 to 10 were run on the second layout. After the last layout changes (C_S4 beside M4, the strap via arrays), S11 on the extracted core is -10.03 dB at slow_hot and -10.09 dB at fast_hot, and the noise figure at slow_hot is 4.65 dB against the specification's 4.5 dB. The noise row at slow_hot stays in the pending list with these records. Closing it needs less capacitance at RF_IN or more transconductance for the same current, which in this topology means M2's gate.
