# Hold slack short of the flow's margin

## Failure

With `HOLD_SLACK_MARGIN = 0.1` the stock flow ended with a worst hold slack of 0.0956 ns at the fast corner, just under the margin that it had been given.

## Cause

The flow repairs hold against its estimated parasitics before routing. After routing and the final extraction the shortest path came out 4 ps under the margin. It was not traced further.

## Fix

`flow/config.mk` sets the margin to 0.2 ns. In a `signoff sim` run of `logic_flow` on 2026-12-22 the flow then ended at 0.214 ns, and the OpenSTA runs of each corner on the routed block gave 0.218 ns fast and 0.617 ns slow.
