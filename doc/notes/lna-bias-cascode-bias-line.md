# lna_bias cascode gate line vc

## 1 Design

The mirror cascodes MDC and MLC of the VBP amplifier share the gate line vc. vc must sit one cascode gate voltage and about 0.1 V above the mirror's source node fd, so that MDA and MLA run near 0.1 V and MLC keeps its saturation voltage below va.

## 2 Failure

In the first cut vc was the gate of a diode-connected NMOS (0.5 um by 4 um) fed with 4 uA from vl by MVF. The table gives vc, the mirror drain dd and the loop figures.

| corner | vc | dd | ro - b2 | loop DC gain |
|---|---|---|---|---|
| typ | 0.687 V | 0.277 V | -1.00 mV | 52.2 dB |
| slow_hot | 0.731 V | 0.283 V | -2.39 mV | 37.4 dB |
| slow_cold | 0.597 V | 0.206 V | -0.15 mV | 71.9 dB |
| fast_cold | 0.605 V | 0.252 V | -0.24 mV | 66.9 dB |
| fast_hot | 0.827 V | 0.245 V | +0.71 mV | 50.0 dB |

## 3 Cause

The narrow diode runs in strong inversion, and its gate voltage rises with temperature as the mobility falls. The cascodes run in weak inversion, where the gate voltage falls with temperature. At the hot corners vc stood 0.30 V to 0.37 V above the value the mirror needs. The mirror drains climbed to within about 30 mV of da, and the cascodes left saturation.

## 4 Fix

The diode MBC is drawn at the cascodes' current density (3.2 um by 1 um at a fifth of their current), so its gate voltage tracks theirs. A 20 kOhm rppd resistor (RBC) under it adds the mirror's drain voltage as a current times a resistance. vc now lies between 0.416 V and 0.455 V, and dd between 0.064 V at slow_cold and 0.145 V at fast_hot.
