# Gate via of the power-down clamps

## 1 Design

CLD and CLB are single-finger devices of 1 um with their gate contact on the top side. layout/lna_core.tcl lands a Via1 on that contact and leads EN or ENB away on Metal2.

## 2 Failure

The first drawing of CLD failed M1.b (Metal1 space or notch, 0.18 um) at four places around its gate. The Via1 was drawn from 0.08 um to 0.36 um above the diffusion, and the kit's via procedure grows Metal1 0.05 um around the cut, so the Metal1 reached 0.03 um below the generator's gate pad and left a notch against the tops of the source and drain strips.

## 3 Fix

The gate Via1 of both clamps is drawn from 0.12 um to 0.32 um above the diffusion, inside the generator's gate pad, and the kit's DRC deck passes.
