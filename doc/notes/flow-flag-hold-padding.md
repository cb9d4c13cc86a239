# Hold padding on the detector flags

## Failure

With the logic on the delayed clock, the flags' path from `det_hi` to the registers of `agc_ctrl` took 5.3 ns at the slow library, against about 3.1 ns of logic, and would not close against an edge a few nanoseconds after the falling edge of `clk`.

## Cause

The constraints gave every input a minimum delay of 0 ns, so the flow's hold repair put a `dlygate4sd3_1` of 1.15 ns on `det_hi` (and its kind on `det_lo`) against the clock tree's 0.46 ns. The flags never change that soon after the logic edge: they change next after the following falling edge of `clk`, a period less the chain delay later.

## Fix

`flow/constraint.sdc` sets the flags' minimum input delay to the period less the latest logic clock edge (6 ns, held by the row `logic_clock_late`). In a `signoff sim signoff/rfvga.toml logic_flow` run on 2026-12-23 the routed block then has no delay gate on either flag, and their path takes 3.07 ns at the slow library and 1.08 ns at the fast one. The reset and the RSSI flags keep the minimum of 0 ns and their hold gates.
