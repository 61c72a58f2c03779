# Replica loop gain at slow_hot

## 1 Failure

The loop bench breaks the VBP replica loop at the amplifier input and reads its DC gain. At typ, slow_cold and the fast corners the gain is 28 dB to 40 dB, with a phase margin of 70 to 76 degrees. At slow_hot it is only 4.1 dB (phase margin 132 degrees), so the follower current I3 is held there with about 60% of its error left, not the tenth that the project's row asks for.

## 2 Cause

M5 must carry about 5.8 mA at slow_hot with 1.08 V of supply, 47 mV lost in the header MHF and RF_OUT at 0.31 V. Its gate must then sit at 0.068 V, and the NMOS that pulls VBP down in the loop amplifier runs in deep triode, where its gain collapses.

## 3 Attempts

Each attempt was run on the schematic at all five corners with the ac, noise, nc and loop benches.

| attempt | change | loop gain at slow_hot | NF at slow_hot |
|---|---|---|---|
| 1 | M5 80 um to 110 um (and its replica MO5) | 31.3 dB | 4.56 dB |
| 2 | M5's source on VDD instead of behind MHF (and MO5 likewise), I3 restored by MC | 17.7 dB | 4.56 dB |
| 3 | attempt 2 with M2, I2, MC, R_D, C_A, the reference current, MP1 and M5 searched over the five corners | 22.2 dB | 4.57 dB |

The header's drop degenerates M5, which lowers its noise, and a lower gate voltage lowers M5's overdrive. Every change that lifts VBP at slow_hot raises M5's noise at the corner where the noise figure is already 4.48 dB against the specification's 4.5 dB.

## 4 Fix

M5 stays at 80 um behind MHF, and the loop amplifier now has two stages. The first keeps the PMOS pair (MIA, MIB) and its cascodes from rt on a 40 uA tail, and drives a cascoded NMOS mirror (MDA, MLA under MDC, MLC) whose output va sits at 0.27 V to 0.46 V. The second is a wide NMOS (MNG, 160 um by 0.13 um) that pulls VBP down against a 60 uA PMOS source (MPG) mirrored from vl. MNG runs in weak inversion, where it keeps a gain of about 2.9 with 0.06 V on its drain, and the first stage supplies the rest. A 1.35 pF Miller capacitor (CC) in series with 1.5 kOhm (RZ) from VBP to va sets the dominant pole, and CBP is gone. MHG and MFG cut the second stage in power-down, and MZP still pulls VBP to VDD. The notes on the Miller capacitor, the first-stage mirror and the cascode gate line record the failed cuts.

The table gives the loop bench's figures with SETTLE low.

| corner | DC gain | crossover | phase margin |
|---|---|---|---|
| typ | 65.1 dB | 67 MHz | 93.7 deg |
| slow_hot | 47.6 dB | 30 MHz | 91.3 deg |
| slow_cold | 68.4 dB | 56 MHz | 88.2 deg |
| fast_cold | 74.5 dB | 101 MHz | 92.6 deg |
| fast_hot | 56.9 dB | 75 MHz | 95.7 deg |

The loop now holds ro within 0.6 mV of b2 at every corner, where the single-stage amplifier left -12.6 mV at slow_hot. VBP moves to the value that the replica asks for, and I3 follows. The table compares both with the single-stage amplifier and with an ideal amplifier (ro = b2 exactly).

| corner | VBP before | VBP now | VBP ideal | I3 before | I3 now | I3 ideal |
|---|---|---|---|---|---|---|
| typ | 0.2254 V | 0.2252 V | 0.2251 V | 2.161 mA | 2.157 mA | 2.155 mA |
| slow_hot | 0.0678 V | 0.0578 V | 0.0573 V | 1.830 mA | 1.713 mA | 1.708 mA |
| slow_cold | 0.1585 V | 0.1571 V | 0.1570 V | 1.146 mA | 1.128 mA | 1.126 mA |
| fast_cold | 0.4628 V | 0.4644 V | 0.4643 V | 2.709 mA | 2.741 mA | 2.740 mA |
| fast_hot | 0.3235 V | 0.3286 V | 0.3287 V | 4.212 mA | 4.310 mA | 4.311 mA |

The largest change is at slow_hot, where VBP falls by 10 mV and I3 by 6.4%. The noise figure there is 4.477 dB (4.481 dB before). The flatness at slow_cold is 2.990 dB (2.979 dB before), within 2 mdB of the figure with an ideal amplifier, and leaves little room for any further loss of I3 at that corner. The replica trim in the note on the replica switches was made with the single-stage amplifier's offsets in place.
