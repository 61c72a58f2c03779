# lna_bias first-stage mirror at low drain voltage

## 1 Design

The first stage of the two-stage VBP amplifier is the PMOS pair MIA, MIB with its cascodes MCA, MCB from rt and an NMOS mirror MDA, MLA. Its output va drives the gate of MNG and sits one MNG gate voltage above VSS, between 0.25 V and 0.46 V.

## 2 Failure

With a plain mirror (MDA and MLA at 80 um by 0.3 um, MNG drawn at the mirror's current density) the loop left an offset between ro and b2 wherever va and the diode node da parted. The table gives it with a 40 uA tail.

| corner | va - da | ro - b2 |
|---|---|---|
| typ | +1 mV | -0.07 mV |
| slow_hot | +20 mV | -1.85 mV |
| slow_cold | +10 mV | -0.56 mV |
| fast_cold | -10 mV | +0.64 mV |
| fast_hot | -15 mV | +1.68 mV |

One millivolt of offset moves the core's I3 by about 0.55%.

## 3 Cause

The mirror devices run in weak inversion with about 0.25 V on their drains, where their Early voltage is only 0.6 V (30 uS at 19 uA at slow_hot). The first stage has a gain of about 12, and any drain difference between MLA and MDA becomes a current error of the mirror. Matching MNG to the mirror's density does not remove it, because MNG's drain is VBP and not da.

## 4 Fix

Both mirror devices sit under NMOS cascodes (MDC, MLC, 16 um by 1 um) with a common gate line vc that holds their drains near 0.1 V. The diode and the output device then see the same drain voltage whatever va does. The loop's DC gain at slow_hot rose from 31 dB to 48 dB, and ro - b2 is now between -0.55 mV and +0.05 mV at the five corners.
