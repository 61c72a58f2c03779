# Model coupling offsets in the two-tone records

## 1 Failure

The first model with gate couplings as high-passes used one state equation for both SETTLE levels, with the switches' time constant while SETTLE was high and the gate resistors' otherwise (12 ns to 57 ns at typ). The known-answer cases of the two-tone runs then failed. IIP3 moved by 0.05 dB to 0.18 dB, and the third-order products rose 2.5 dB to 2.7 dB per dB of input instead of 3, so the bench refused the slopes.

## 2 Cause

The tone bench starts its tones 10 ns before the record. Each start left an offset on the coupled gates that decays with the gate resistors' time constant, so it was still present through the 50 ns record. At -40 dBm the third-order products lie about 100 dB below the fundamentals, and the leakage of that slow offset into their bins was of the same size. Fading the tones in removed most of it but not all.

## 3 Fix

With SETTLE low the couplings are flat at RF, as before, and the w state of each coupling only decays to zero with its gate resistor's time constant. It follows the source only while SETTLE is high. The two-tone records are then the same as without the couplings, and the state left by the switches still bleeds away at the right rate when SETTLE falls.

A second error came from the event steps. The high-pass took the source held since the last event, which lags half a step, and at 2 ps and 1 GHz that raised the gain at the corner by 0.05 dB. The switches' high-pass now takes the mean of the source over the step, and the cases with TAU_S at the 1 GHz corner agree within 0.005 dB.
