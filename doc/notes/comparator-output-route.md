# Transient stall on the comparator output

## Failure

The common-mode step run of the detector swing bench stopped with "timestep too small" at the first clock edge after the step, at the `vdig` source and, with a series resistor there, at the clock source. ngspice then ran the measures on a short waveform and returned zeros rather than failing.

## Cause

The kit inverter that stands for the logic input had its gate right on the SR latch output. The run goes through when that load is taken away or when the clock is held, so the stall comes from the edge reaching that pair of gates at once. It was not traced further.

## Fix

Each comparator output reaches its inverter through an estimated route of 200 ohm and 5 fF, which the macro will have in any case. Both benches also check that every transient reached its stop time, and print no figure otherwise.
