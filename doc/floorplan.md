# lna_core floorplan

## 1 Layout

lna_core is drawn by layout/lna_core.tcl with the kit's Magic device generators, and `make layout` writes build/layout/lna_core.gds. Every device size is read from the xschem netlist, and each device is placed from the drawn extent of its neighbour, so a re-sized schematic needs no edit of the script. The core measures 274.2 um by 141.3 um (38,735 um²). The picture doc/lna_core_layout.png is made from the GDS by `make layout-png`.

The devices stand in one row along the north side, west to east in signal order. Each terminal drops on its own Metal4 lane into a channel of Metal3 tracks, one track per net, and the MIM arrays lie south of the channel with their tabs on lanes from the other side. The regions are listed below.

| region | contents | x (um) | size (um) |
|---|---|---|---|
| input | M1, R_B, R_L, MFB | -3 to 25 | 28 x 6 |
| driver | C_X, R_GX, SX, M4, R_D, C_Y, n-well with SXP and MHD | 26 to 118 | 92 x 41 |
| gate bias | R_GY, R_GA, SA, n-well with SY and SAP | 118 to 140 | 22 x 41 |
| auxiliary and combiner | M2/M3 array with four dummies and its collectors | 141 to 173 | 32 x 12 |
| follower supply | M5 and MHF in their own n-well with an n+ tap ring | 174 to 243 | 69 x 10 |
| VBP filter and inverters | R_FP, SP, IEN, ISN, n-well with SPP, IEP and ISP | 244 to 267 | 23 x 41 |
| channel | 22 Metal3 tracks | -3 to 271 | 274 x 26 |
| MIM row | C_A (3 x 2 units), C_B1 (4 x 2), C_BP (1 x 2) | 0 to 245 | 245 x 60 |

The VDD rail runs on Metal3 along the north edge, and every n-well is tied 1 um above its devices. The VSS track is the northmost track of the channel and lies on a p+ tap strip over the whole width, so VSS is the one net that taps the substrate.

## 2 Ports

Every port is labelled on metal in the top cell. RF_IN enters on the west edge, on M1's own source band, and RF_OUT leaves on the north edge from the array's RF_OUT collector. The other ports end on the east edge, on their tracks.

| port | edge | layer |
|---|---|---|
| RF_IN | west | Metal3 |
| RF_OUT | north | Metal4 |
| VDD, VSS, EN, SETTLE, VB1, VBA, VBD, VBF, VBP | east | Metal3 |

## 3 M2/M3 array

M2 and M3 are one array of equal 4 um fingers in two identical rows. Each row reads, west to east, dummy, 6 M2, 2 M3, 12 M2, 2 M3, 6 M2, dummy, so the pattern is symmetric about the centre of each row and of the array. M2 takes 48 fingers against 8 of M3 because the cancellation needs g_m2 = g_m3·A_D·R_L·G_in, which the schematic sets at 6:1. Every M2 island ends in VSS on both sides and shares its RF_OUT strips between neighbouring fingers. Each dummy has its gate, source and drain on VSS, and LVS drops it.

From north to south a row holds the G3 gate straps (M3 islands only), the RF_OUT band, the HF band (M3 islands only), the VSS band on Metal3 and Metal4, and the G2 gate line. G2 is collected on the west end of the array and RF_OUT on the east end, with the VSS band between them in every row. G3 and HF leave each M3 island on Metal5 straight down to the channel.

## 4 Main nets

The lengths below are those of the channel tracks, from the extents of their labels. The capacitances are the sums of every capacitor on each net in the extracted netlist, to ground and to other nets.

| net | track length (um) | capacitance (fF) | of which to VSS (fF) |
|---|---|---|---|
| RF_IN | 12 (the band to the west edge) | 76.2 | 17.6 |
| X | 41 | 42.7 | 7.8 |
| Y | 35 | 31.9 | 23.4 |
| G2 | 57 | 128.2 | 69.2 |
| G3 | 87 | 40.2 | 13.3 |
| G4 | 69 | 39.3 | 13.4 |
| RF_OUT | 36 (the north exit) | 123.2 | 73.5 |
| HF | 43 | 230.8 | 7.9 |
| HD | 38 | 69.8 | 5.4 |
| P5 | 81 | 60.8 | 25.7 |

The coupling between G2 and RF_OUT is 5.0 fF, which appears about six times larger at RF_IN. Most of G2's load is the Metal5 bottom plate of C_A over the substrate, and most of RF_OUT's is the array's own bands. HF couples 163 fF to VDD through the bands of MHF. The figures were produced by

```
signoff extract signoff/lna_core.toml
awk 'toupper(substr($1,1,1))=="C"{a=toupper($2); b=toupper($3); n[a]+=$4; n[b]+=$4}
     END{for (k in n) printf "%s %.1f fF\n", k, n[k]*1e15}' build/extracted/lna_core.spice
```

## 5 Strap resistance

The strap resistances are computed from the typical sheet resistances of Magic's extraction deck for the kit: 110 mΩ/sq on Metal1, 88 mΩ/sq on Metal2 to Metal5 and 18 mΩ/sq on TopMetal1. The extraction itself is capacitance only, so these figures are not in any simulation. A strap that collects a current spread evenly along its length counts one third of its end-to-end resistance when fed from one end, and one twelfth when fed from both.

| strap | geometry | resistance | target |
|---|---|---|---|
| M2 source, VSS band of each row | Metal3 and Metal4 in parallel, 1.21 um x 20 um, both ends | 0.088 ohm per row, 0.044 ohm for the array | |
| M2 source, collectors to the VSS track | Metal4, 4 um x 10 um, two in parallel | 0.11 ohm | |
| M2 source to the VSS track, total | | 0.15 ohm | at most 0.2 ohm, met |
| RF_IN, west edge to M1's sources | Metal3, 2.2 um x 3.7 um lead and 8.5 um over M1, one end | 0.26 ohm | at most 0.2 ohm, missed |
| RF_OUT band of each row | Metal3, 1.02 um x 20 um, one end | 0.58 ohm per row, 0.29 ohm for the array | |

The RF_IN strap misses its target by 0.06 ohm. Doubling M1's source band on Metal4, which the drain lane now crosses, would bring it to about 0.14 ohm. The VSS track itself runs 274 um on 2 um of Metal3 to the east edge, so the level above should join VSS near the array.

## 6 Sign-off

The table gives the results of `signoff run signoff/lna_core.toml` on the extracted core.

| check | result |
|---|---|
| DRC, kit KLayout deck | no violation (antennas and density not run) |
| LVS, Magic and netgen | match |
| extraction | 1209 fF of wiring capacitance |
| nc_extracted, 20 mismatch samples at typ | worst 17.78 dB (limit at least 12 dB), best 20.07 dB |
| fault array_g2_via | caught by LVS |

On the macro, with lna_core extracted and lna_bias as its schematic, `signoff sim signoff/guava_front.toml nc --corner typ` gives 17.78 dB to 20.07 dB over the 20 samples (10.29 dB to 11.53 dB at 2.5 GHz), and `signoff sim signoff/guava_front.toml noise --corner typ` gives an NF of 3.94 dB, against 3.66 dB on the schematic with its estimated wire loads. The ac bench reads a device of the schematic by name, so gain, flatness and S11 are not yet run on the extracted core.
