# Kit via procedures and Magic's units

## 1 Design

layout/lna_core.tcl draws its vias with the kit's `sg13g2::via1_draw` to `via5_draw`, which add the metal enclosures of each via.

## 2 Failure

The script works in microns (`units microns`). The kit's procedures read the box with `magic::i2u`, which converts from internal units, so every via came out 200 times too small by their own check. Each call printed 'Via2 width must be at least 0.2um' and drew nothing, and Magic still wrote a GDS and exited 0.

## 3 Fix

The script's `via` procedure switches to internal units around the kit's call, rounds the box outwards to the 5 nm grid, and stops with an error when a via is below its minimum size. The make rule searches Magic's log for these messages, so a missing via fails the build.
