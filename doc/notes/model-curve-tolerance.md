# Cubic terms lost in the solver tolerance

## 1 Failure

The driver's cubic term came out as +0.79, +0.66 and -1.00 V/V^3 from fits over +-50 mV, +-30 mV and +-20 mV of the same DC sweep at typ, and a second run of the identical deck moved one point of the driver curve by 19 uV.

## 2 Cause

The configuration's reltol of 1e-4 lets a DC point settle anywhere within about 100 uV on a 1 V node. The driver is nearly linear (source degeneration), and its cubic term over +-30 mV is only about 26 uV.

## 3 Fix

The curves deck sets reltol=1e-6 for its own sweeps. The driver's cubic is then 0.968 V/V^3 for every range from +-20 mV to +-50 mV, and the run costs no more CPU (10 s at typ). A tighter setting (reltol=1e-7 with vntol=1e-10 and abstol=1e-15) failed gmin and source stepping at the first operating point and was stopped after ten minutes. The fit range is +-30 mV at degree 5, because over +-50 mV the input stage's cubic came out 5% below the value that the +-20 mV and +-30 mV fits agree on.

The DC sweep also cannot name a source inside a subcircuit (xdut.vo1 is "not in the circuit"), so the offset sources of the bias lines sit at the top level of the deck and the lines pass through the ports of the wrapper.
