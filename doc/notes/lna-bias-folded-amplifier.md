# lna_bias amplifier with bleed current sinks

## 1 Design

One candidate for the VBP amplifier drew most of each input device's current off through an NMOS sink (bleed) at the pair drain, so that only a small rest flowed through a PMOS cascode into the output mirror. A small mirror current lowers the offset from the output device's low V_DS.

## 2 Failure

The rest current was 1 uA at typ, 0.2 uA at slow_hot and 0.05 uA at slow_cold instead of 12 uA. The amplifier's transconductance at 10 MHz fell by a factor of 20 to 40 against the fast corners, and the loop's unity-gain frequency dropped to 2 MHz at slow_cold.

## 3 Cause

The rest current was the difference of the tail current, from a PMOS mirror in triode, and the bleed current, from an NMOS mirror of n1. The two mirrors track the reference differently across corners, and a few percent on either one is most of their difference.

## 4 Fix

The bleed sinks were dropped. The input devices feed the cascodes with their whole current, and the output offset is handled by the diode's drain tracking instead (see the note on the VBP amplifier gain at slow_hot).
