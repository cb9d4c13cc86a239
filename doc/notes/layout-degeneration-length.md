# Drawn core: degeneration strips under the drawn minimum

## Failure

Magic's full rules report one error (P+ poly.1a, xhrpoly resistor width under 0.35 um) on every degeneration strip of the Gm cells, 40 in the core. The kit's KLayout deck reports none.

## Cause

The strips are `sky130_fd_pr__res_high_po` with W=5.73 and L=0.5. The generator of the 5.73 um resistor draws the body 0.08 um shorter at each end than the length it is given, so L=0.5 becomes a body 0.34 um long. Magic extracts it back as L=0.5, so LVS and the extracted netlist agree with the schematic, but the body is below the 0.35 um minimum. The generator gives a clean body from L=0.51.

## Fix

The strips are now 0.51 um long in `cells/gm_cell.spice` and in the layout script, which puts each strip about 1 % higher and leaves the 20 ohm a side. Magic's full rules and the KLayout deck then report no error in the core.
