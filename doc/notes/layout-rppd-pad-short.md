# Pad of R_L's VDD head over SETTLEB

## 1 Design

`res` in layout/lna_core.tcl draws Metal2 and Metal3 pads outwards from both heads of an rppd, as tall as its pad argument. To add Via2 cuts at R_L's X head, R_L's pads were raised from 1.6 um to 2.4 um.

## 2 Failure

LVS found 22 nets against 23, with SETTLEB joined to VDD. The same height applied to R_L's lower head, whose Metal3 pad then reached down to y 22.29 um, over the SETTLEB run of Metal3 that passes under R_L at y 22.1 um to 22.5 um on its way to the G2 switches. DRC passed.

## 3 Fix

`res` takes one pad height or one for each head, and R_L has 1.6 um at its VDD head and 2.4 um at its X head. LVS matches again.
