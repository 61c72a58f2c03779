# lna_bias VBD cut in the diode's drain

## 1 Design

VBD is the gate voltage of a diode-connected M4/20 (MR4) fed by a PMOS mirror. Each bias branch needs two series cuts for power-down.

## 2 Failure

The first cut of the VBD branch put an NMOS switch (gate EN) between the VBD node and the drain of MR4. I4 rose by 5.3% at typ, 10.4% at slow_hot, 13.3% at slow_cold and about 2% at the fast corners.

## 3 Cause

The switch dropped about 50 mV at 80 uA with only 0.55 V of gate drive, so MR4 ran at a lower V_DS than M4. At L = 0.13 um the drain-induced barrier lowering of the lv NMOS is strong, and MR4 then needed a higher gate voltage for the same current.

## 4 Fix

The second cut is a PMOS (MS4, gate ENB) between the mirror MP4 and the VBD node, at the header density of 0.5 um per uA. It takes its drop from the headroom of MP4, which stays saturated, and MR4's drain is the VBD node again. I4 is now within 2.2% of the exploration value at every corner. The VBA branch uses the same arrangement (MS2).
