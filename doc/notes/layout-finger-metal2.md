# Source and drain strips on Metal2

## 1 Design

The kit's MOSFET generator draws each source and drain strip on Metal1 and Metal2, joined by Via1 along the whole finger. layout/lna_core.tcl collects the strips with Metal3 bands, one over each half of the finger.

## 2 Failure

The extracted RF_OUT carried 132 fF, 63 fF of it to VSS inside the M2/M3 array alone. The Metal2 strips of source and drain stand 0.31 um apart over the whole finger, beside the Metal1 strips 0.25 um apart, which gives about 1.1 fF between source and drain for each finger of 4 um. M2, M3, M5 and M1 lost as much again on their Metal2 as on their Metal1.

When the generator's vias were first turned off in every island, LVS failed with three extra nets, one per dummy, because the dummies tie their gate to their strips through the generator's Metal2.

## 3 Fix

Multi-finger devices and the array's M2 and M3 islands are generated with viasrc 0 and viadrn 0, and each strip gets Via1 and Via2 only under the band that collects it (procedure strip_via). The dummies keep the generator's vias. RF_OUT fell to 81 fF, RF_IN to 64 fF and X to 31 fF with no other change.
