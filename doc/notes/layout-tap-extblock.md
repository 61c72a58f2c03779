# Substrate ties beside an rppd

## 1 Design

The driver of lna_core got a p+ tap strip under M4, R_S4 and R_D, so that every NMOS and resistor of the stage has a substrate tie within a few um. layout/extblock.py adds EXTBlock (111/0) over every pSD area that touches an rppd body.

## 2 Failure

KLayout's deck reported 200 Rppd.c errors ('SalBlock space to Cont') at the contacts of the new strip. The strip stood 0.5 um under R_D, and Magic's pSD around the tap merged with the resistor's pSD, so extblock.py blocked the tap as part of the resistor.

## 3 Fix

The strip was moved 1.2 um under the resistors, where its pSD stays apart from theirs. A tap near an rppd must keep its implant clear of the resistor's, and the count that extblock.py prints (8 resistors) shows when a tap has been swallowed.
