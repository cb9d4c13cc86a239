# Ratio-rule fault rejected by sign-off

## Failure

A first form of the ratio-rule fault changed only the size of a dump device in `cells/split_array.spice`. Sign-off gave the model row no value under it: `build/layout/vga_core_sim.spice is not an extraction of this cell: Xsplit/XMb7p is nfet_01v8 W=52 L=0.3 in the schematic and W=26 L=0.3 in the layout`. The fault was not caught.

## Cause

The macro benches simulate the drawn core, and sign-off checks that the extracted netlist matches the schematic before it uses it. A slip in the schematic alone is not what the drawn core contains.

## Fix

The fault is a slip that a designer makes in both views. The patch trades the sizes of Mb1 and Mb7 in the schematic and swaps their labels in the placement table of `layout/vga_core.tcl`, and the fault's build step draws and extracts the core again (`make -B layout`). With it the model's steps at tt moved to 0.66 dB (0 to 1) and 2.67 dB (6 to 7), outside 0.8 to 2.4 dB.
