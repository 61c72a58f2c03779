# Metal areas and notches in the first drawn core

## 1 Design

The first complete lna_core passed LVS but not the kit's DRC deck. The failures came from small pads that the script adds to the kit's devices.

## 2 Failure

The table lists the rules that failed and their cause.

| rule | cause |
|---|---|
| M2.d, Metal2 area 0.144 um² | the kit's head pad of a 0.5 um rppd (0.36 um by 0.37 um), the gate pad of a one-finger MOSFET, lone Via1 and Via2 stacks on the well ties |
| M3.d, M4.d, Metal3 and Metal4 area | pads of the Via2 to Via4 stacks that lift G3 and HF to Metal5, tie stacks outside the VSS track, the low head of each rppd |
| M2.b, Metal2 notch 0.21 um | a Metal2 gate pad added over the gate strap of a multi-finger device, 0.13 um from the generator's next gate bump |
| Slt.c.M3, Metal3 width 30 um | one Metal3 sheet from the well tie of the follower supply to the VDD rail |
| LU.a, 20 um to a well tie | well ties at the rail, 40 um above the PMOS diffusions |
| pSD.i, Cnt.f, Cnt.j | the bottom side of the follower well's tap ring drawn over the foot of MHF and M5 |

## 3 Fix

Each pad is drawn at the minimum area or more (resistor heads and lone gate pads 0.5 um wide, stack pads 0.5 um by 0.38 um, tie rows with continuous Metal2 and Metal3), the extra gate pad is drawn only on one-finger devices, the follower well is joined to the rail by 3 um straps every 12 um, each well is tied 1 um above its devices, and the ring runs 1.4 um below the device row.
