# Reset switches near 1 V at ss_cold

## Failure

A kit switch that passes a node near 1 V hardly conducts at ss_cold. At 1.62 V and -40 C an NMOS 2/0.15 switch with its gate at `vdd` has 0.6 V of gate drive against a threshold of 0.82 V before body effect, so it stays off. A PMOS 2/0.15 switch with its gate at ground and its well at `vdd` passes a node at 1.13 V with about 16 kohm, because body effect raises its threshold to 1.05 V.

## Cause

The pfet_01v8 threshold is about 0.89 V at 0.15 um and 1.05 V at 0.3 um and above at ss_cold, and the nfet_01v8 threshold is 0.82 V at 0.15 um. Between about 0.5 V and 1.1 V neither device type has gate drive left at 1.62 V.

## Fix

Every switched node of the zero phase is placed outside that band. The preamp and StrongARM gates of each comparator are reset to 0.72 `vdd` (1.17 V at ss_cold) through PMOS switches, whose 16 kohm still gives the 100 fF nodes a time constant under 2 ns. The detector gates and replica taps sit at the string's centre tap of 0.27 V, where NMOS switches have more than 1 V of gate drive.
