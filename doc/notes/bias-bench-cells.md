# Bias: loop bench and the cell list

## 1. Symptom

The first `bias_loop` deck instantiated only `bias_open` (the bias with the core mirror gate on its own pin) and failed with `unknown subckt` at every corner.

## 2. Cause

`signoff sim` copies a cell file into the run only when the deck instantiates a cell listed in `signoff/rfvga.toml` by its name. `bias_open` is not listed, so `cells/bias.spice` was left out.

## 3. Fix

The closed copy in the bench is an instance of `bias`, which brings in the whole file, `bias_open` included. Its internal `pref` node (`xref.pref`) sets the DC level of the opened gate through a unity VCVS, so the opened copy sits at the operating point of the closed one. The two gates differ by less than 1e-13 V at every corner.

A related limit was found in `bias_startup`. The control command `tran` does not evaluate a parameter expression such as `{ramp+20u}`, so the deck takes the ramp time with `.csparam` and computes the stop time as a vector.
