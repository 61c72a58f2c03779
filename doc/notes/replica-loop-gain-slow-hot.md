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

## 4 Status

The design keeps M5 at 80 um behind MHF, which meets every row of the specification on the schematic. The project's row replica_loop_gain stays open at 4.1 dB with this record. A loop amplifier whose output stage works near ground (two stages, or a PMOS-input output stage) would lift the loop gain without touching M5, and that is the next change to try.
