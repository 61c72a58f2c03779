# Density rules on the sequencer block

## 1 Design

flow/run.sh runs the flow's KLayout DRC (`make drc`, the platform's sg13g2_minimal deck) on the final GDS after routing. flow.violations adds the detailed-route violations, the antenna violations of the route step and the items of that deck.

## 2 Failure

The deck reported 15 items on the routed block, one for each global density rule: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. Each item is the whole 110 um die. With USE_FILL = 1 the flow's metal fill cleared TM1.c/d and TM2.c/d, and 13 items remained. The rules ask for 35% to 60% of Metal1 to Metal5 over the chip and a coverage ratio over 800 um windows, which a 110 um block at 16% utilisation cannot meet alone. The chip's own fill is where these rules are met.

## 3 Fix

The reader counts items whose rule description names a density or a coverage ratio apart, as flow.drc_density_items (13 on the committed flow), and leaves them out of flow.violations. Every other rule of the deck counts. The density items are not met on the block and must be met by the chip's fill. No rule is waived in the deck.
