# Via arrays that meet

## 1 Design

`vias` draws an array as columns one cut wide, 0.48 um apart, which meets the kit's spacing for arrays of more than three rows and columns (V1.b1 to V4.b1) in one direction only. Two arrays drawn over neighbouring boxes are each correct on their own.

## 2 Failure

Two drawings of the third pass failed the kit's DRC deck.

| rule | place | cause |
|---|---|---|
| V2.b1, V3.b1 (18 each) | VB1 lane at C_B1's top-plate stack | the lane's new Via2 and Via3 arrays overlapped the stack's arrays, so their columns merged into one array with uneven spacing |
| V1.b1 (7) | R_L's VDD head | the extra Via1 rows of the head, allowed 2.2 um out, formed an array of four rows and four columns whose rows the generator's own Via1 row narrowed |

## 3 Fix

The lane's cuts start 0.3 um above the stack, which keeps its metal overlap, and the Via1 rows are allowed per head (1.1 um by default, 2.2 um only at R_L's X head, none at R_L's VDD head and R_B's RF_IN head). DRC passes.
