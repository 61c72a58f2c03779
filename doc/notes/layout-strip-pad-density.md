# Via pads on the device strips

## 1 Design

Each source and drain strip of the M2/M3 array, M4, M5, MFB and MHD is joined to its band by a column of Via1 and Via2 drawn in the top cell, only under the band that collects it.

## 2 Failure

The wiring check reads a strip's current on the metal of the top cell along its route, which is the via pad of 0.21 um of Metal1 and 0.2 um to 0.29 um of Metal2. Every strip that carries more than 0.21 mA is then above the house rule of 1 mA/um. The worst are M5 (0.62 mA, 2.9 to 3.1 times the rule), M4 (0.49 mA, 2.4), MFB and M2 (0.37 mA to 0.38 mA, 1.8), from `signoff sim signoff/lna_core.toml wiring --corner typ` on 2026-12-22.

Pads 0.38 um wide were tried. They failed the kit's M1.e rule, which asks 0.22 um between a Metal1 line wider than 0.15 um and its neighbour over a run of more than 1 um, so on the 0.51 um strip pitch of a 4 um finger a pad can be at most 0.32 um wide, which still leaves M2, M4, M5 and MFB above the rule.

## 3 Fix

Not fixed. Two contact columns on each strip (the generator's ccols 2) widen the strip pitch to about 0.81 um and allow pads of 0.66 um, which meet the rule up to 0.66 mA. They add about a third to each strip's diffusion, so RF_OUT, HF and the array's nets gain capacitance, and the change needs its own screen of S11 and gain with both extractions.

## 4 Metal2 over the strips of M5

The architecture's remedy, Metal2 along each strip, was tried on M5, whose strips carry most. M5 was generated with the generator's Via1 and Metal2 along every strip, and the top cell kept only the Via2 columns under the bands. The table gives the figures of `signoff sim signoff/lna_core.toml wiring --corner typ`, `signoff extract signoff/lna_core.toml` and `signoff sim signoff/guava_front.toml ac --corner fast_hot,slow_hot` on the third-pass layout with and without it.

| figure | without | with Metal2 over M5's strips |
|---|---|---|
| density_ratio | 3.09 | 3.10 |
| vdd_hf_ohm (ohm) | 0.727 | 0.679 |
| rf_out_ohm (ohm) | 0.415 | 0.395 |
| RF_OUT (fF) | 99.0 | 113.2 |
| HF (fF) | 201.2 | 215.7 |
| RF_OUT to HF (fF) | 43.4 | 57.4 |
| gain at fast_hot (dB) | 12.064 | 12.059 |
| flatness at slow_hot (dB) | 2.515 | 2.541 |
| S11 at slow_hot (dB) | -10.116 | -10.138 |

The ratio did not fall, because the check reads each strip's current on the Metal2 that Magic draws around the Via2 column in the top cell (0.2 um wide), and the generator's strips lie in the device cell, which the check leaves out. The trial was not kept. The strip pads stay the worst place of RF_OUT, HF, Y, S4, VSS and FB.
