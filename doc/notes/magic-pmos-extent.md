# PMOS extent includes its n-well

## 1 Design

layout/lna_core.tcl finds the source and drain strips of each MOSFET from the extent of the kit's generated cell: the first strip lies 0.15 um inside the diffusion edge, and the pitch is the diffusion width less 0.30 um over the finger count.

## 2 Failure

The generated PMOS cell paints its own n-well 0.31 um around the diffusion, and the cell's extent includes it. Every Via2 of the PMOS bands was placed 0.31 um west of its strip, with a pitch error that grew along the device. KLayout reported 196 Metal2 spacing errors (M2.b), and the extraction found strips of MHD and MHF with no connection, which also gave the infinite capacitances of `magic-ntap-nbulay.md`.

## 3 Fix

For a PMOS the script takes the well margin (the generator's `sub_surround`) off the extent on both sides and off the bottom before it computes the strips.
