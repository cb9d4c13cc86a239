# Drawn core: unused gate contacts below the Metal1 area

## Failure

Magic reported 840 Metal1 minimum-area errors (met1.6) in the splitting array, one at every unit.

## Cause

The generator draws a gate contact at both ends of a single finger at L=0.3. Only the top contact is wired, and the bottom one keeps the generator's 0.29 x 0.23 um pad of m1, 0.067 um^2 against the 0.083 um^2 minimum. The inverters of the gate drivers have the same unused pad at their outer ends.

## Fix

Each unused pad is extended by an m1 patch away from the device to 0.29 x 0.34 um. The patch touches nothing else, so the netlist does not change.
