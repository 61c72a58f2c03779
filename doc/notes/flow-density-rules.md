# Density rules on the sequencer block

## 1 Design

flow/run.sh runs the flow's KLayout DRC (`make drc`, the platform's sg13g2_minimal deck) on the final GDS after routing. flow.violations adds the detailed-route violations, the antenna violations of the route step and the items of that deck.

## 2 Failure

The deck reported 15 items on the routed block, one for each global density rule: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d. Each item is the whole 110 um die. With USE_FILL = 1 the flow's metal fill cleared TM1.c/d and TM2.c/d, and 13 items remained. The rules ask for 35% to 60% of Metal1 to Metal5 over the chip and a coverage ratio over 800 um windows, which a 110 um block at 16% utilisation cannot meet alone. The chip's own fill is where these rules are met.

## 3 Fix

The reader counts the items of the fifteen rules above apart, as flow.drc_density_items (13 on the committed flow), and leaves them out of flow.violations. The rules are named one by one in flow/figures.py. An earlier reader set apart any rule whose description named a density or a coverage ratio, which would also have hidden a local rule with those words and the deck's LBE.i, a maximum density that fill cannot cure. Every rule outside the list counts, whatever its description says. The density items are not met on the block and must be met by the chip's fill. No rule is waived in the deck.
