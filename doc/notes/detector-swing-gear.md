# Swing bench stopped at ff_hot

## Failure

The first whole sign-off run stopped the `detector_swing` run at ff_hot with "timestep too small" at 74.95 ns, the first falling clock edge after the common-mode step. The tt and ss_cold runs went through.

## Cause

The bench holds the input at the low threshold, so `vdet` and `vrefl` are nearly equal at every strobe and the `det_lo` latch resolves an input close to zero. With trapezoidal integration the run could not step through that edge at ff_hot.

## Fix

The deck runs with `.option method=gear`. The figures at tt and ss_cold moved by under 0.1 mV and 0.01 dB, and the ff_hot run now gives 50.8 mV and 0.0009 dB.
