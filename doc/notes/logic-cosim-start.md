# Cosimulated logic starts at code 0

## Failure

With `rst_n` held low from time zero, the cosimulated logic drives code 0 (`csel` 0000, every Gm cell off) until the first rising clock edge at 25 ns.

## Cause

The Verilator model starts with every register at zero, and its asynchronous reset acts only on an edge of `rst_n` or of `clk`. A level that is low from the start is never seen as an edge.

## Fix

`benches/cosim_smoke.sp` drops `rst_n` at 1 ns and checks code 31 at 10 ns, ahead of the first clock edge. Whole-circuit decks should drop `rst_n` the same way, and must still give the circuit time to leave the zero-code operating point before the first input step.
