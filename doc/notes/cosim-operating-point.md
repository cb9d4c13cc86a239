# Code pins at the operating point under d_cosim

## Failure

The first `agc_step` deck measured the maximum-code gain with an AC run before the transient and printed -158 dB. Setting the step levels with `alterparam` and `reset` afterwards stopped the transient at its first step with "timestep too small".

## Cause

d_cosim does not evaluate the Verilated logic at the operating point, so every code pin stays low and no Gm cell is on. The cause of the failed first step was not isolated. The same transient ran once the `op`, `ac`, `alterparam` and `reset` lines were taken out, so the deck avoids them.

## Fix

The deck takes the code-31 gain from a 200 ns transient while the logic is in reset, as the ratio of output to input RMS over 30 periods, and checks that the code is 31 there. The two levels are DC sources that the tone sources read, changed with `alter`, so no `reset` is needed before the step transient.
