# Core width for the platform's power grid

## 1 Design

guava_seq goes through the stock OpenROAD flow with the platform's own power grid (pdn.tcl of ihp-sg13g2). The grid has a TopMetal1 and TopMetal2 ring around the core and TopMetal straps at a 75.6 um pitch with a 13.6 um offset.

## 2 Failure

The first floorplan had a 90 um die with a 50 um core, which holds the synthesised sequencer (about 700 um² of cells) several times over. The flow stopped at 2_4_floorplan_pdn with "[ERROR PDN-0185] Insufficient width (49.44 um) to add straps on layer TopMetal1 in grid "grid" with total strap width 40.0 um and offset 13.6 um."

## 3 Fix

The die is 110 um square with a 70 um core (CORE_AREA 20 20 90 90), which leaves 20 um to the edge for the ring (CORE_MARGIN is 17.5 um) and room for one strap. The block is mostly fill at 16% utilisation, which matters only for the density rules (density rules on the sequencer block).
