# Plain ngspice runs without the kit's compatibility mode

## Failure

A plain ngspice run of the `supply` deck gave 4.93 mA and an output DC level of 1.10 V at code 31, while the same deck under `signoff sim` gave 3.83 mA and 1.26 V.

## Cause

`signoff` runs every deck with `set ngbehavior=hsa` in its `.spiceinit`, as the kit expects, and a plain `ngspice -b` in a folder without that file parses the kit's models in the default mode. The two modes give different bias currents from the same netlist. Which kit parameter differs was not traced.

## Fix

Figures are taken only from `signoff sim` and `signoff run`. A plain run outside them must point `SPICE_USERINIT_DIR` at the `spice` folder of a sign-off run, or carry the same `set ngbehavior=hsa` line. The first sizing runs of the Gm cell and the taps were plain runs. The gain, step, noise and intercept figures of the gain path were all taken again under `signoff sim`, and the tap ratios were kept because the boundary steps there lie between 1.5 and 1.6 dB.
