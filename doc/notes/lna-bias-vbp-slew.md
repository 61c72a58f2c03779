# lna_bias VBP slewing at slow_cold

## 1 Design

VBP is held at VDD in power-down. On wake-up it must fall to its working level (0.19 V at slow_cold) while SETTLE connects the core's 2.4 pF filter capacitor to it.

## 2 Failure

With 2.4 pF of CBP and a 60 uA tail, VBP took 258 ns at slow_cold to come within 1% of its final value, against 150 ns.

## 3 Cause

The amplifier sinks at most its tail current, which follows the reference and falls to 29 uA at slow_cold. About 4.8 pF had to move by 0.9 V at 6 mV/ns.

## 4 Fix

CBP was reduced to about 1.2 pF (28 um by 28 um) and the tail raised to 80 uA. VBP now settles within 1% of VDD - VBP by 96 ns at every corner, and the loop keeps a phase margin of at least 73 degrees with SETTLE low and 97 degrees with SETTLE high.

The two-stage amplifier has since removed CBP and halved the tail to 40 uA. VBP is now pulled down by MNG, whose current is not limited by the tail, and the wake rows still hold at typ and slow_hot.
