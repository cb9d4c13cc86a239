# MIM unit count ignored by the attenuator

## Failure

The first gain sweep gave -15 dB at code 31 and the same gain at codes 0 to 23, with an input capacitance of 42 fF a side instead of about 0.47 pF.

## Cause

The kit's `sky130_fd_pr__cap_mim_m3_1` takes `mult` only into its mismatch term. Its value is that of one unit, so every tap capacitor written as `mult=N` was a single 11 fF unit, and the coarse taps lost their ratios.

## Fix

Every array of units carries both `mult=N` and `m=N`. The instance multiplier scales the capacitance, and `mult` keeps the mismatch of N units. A plain ngspice sweep with the bench bias of the time then gave 9.0 dB at code 31 and coarse steps of 12.8 dB.
