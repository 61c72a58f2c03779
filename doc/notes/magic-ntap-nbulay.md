# Well ties drawn as Magic's ntap

## 1 Design

The n-well ties of lna_core are strips of n+ diffusion under Metal1, painted by layout/lna_core.tcl.

## 2 Failure

The first ties were painted as Magic's `ntap` and `ntapc` types. Magic's GDS output then carried nBuLay (32/0) over each well that held such a tie, and the extraction read the wells back as deep n-well. `ext2spice` wrote a capacitance of `inf` between four PMOS diffusions and the well, and then never finished: the `signoff run` of lna_core hung in Magic for 15 minutes at full load. With the capacitances left out (`ext2spice cthresh infinite`) the same extraction finished in a second, which located the fault. After the tie type was changed the `inf` values stayed on the same four diffusions, which turned out to be strips that no via reached (the PMOS extents of `magic-pmos-extent.md`).

## 3 Fix

Ties are painted as `nsd` and `nsc` in the wells and as `psd` and `psc` in the substrate, the types that the kit's own guard rings use. No nBuLay is written, and LVS sees the ties as wires.
