# Stale comparator decision after an input step

## Failure

A settling measure that takes the first rising edge with both flags low reports cycle 1 for the falling step of `agc_step`, before the loop has moved.

## Cause

The steps fall on falling clock edges (0.5 and 3.5 us), where the comparators decide before the detector has seen the step. The first rising edge after a step therefore carries the flags of the old input, and before the falling step the loop sits inside the window.

## Fix

`scripts/agc_settle.py` counts only edges whose decision instant (the falling edge half a period earlier) lies after the step. Cycles are still numbered from the step, so the earliest settling point is cycle 2. The case `agc_worst_second.txt` holds both flags low at cycle 1 of its second step and must report cycle 20. A deck must keep its steps on or before a falling edge, because a decision a few nanoseconds after a step can read the detector half settled.
