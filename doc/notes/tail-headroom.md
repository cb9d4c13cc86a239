# Gm cell tail out of saturation

## Failure

With the pair sources planned near 0.2 V, the first Gm cell run at tt gave 2.5 mA of tail current instead of 3 mA, and the tail drain sat at 0.13 V.

## Cause

The bias sets 5 uA per um in an nfet_01v8 at L=0.5, which needs about 0.75 V of gate drive and close to 0.2 V of drain voltage to stay in saturation. The enable switch and the degeneration take a further 50 mV, so a 0.2 V pair source leaves the tail in triode.

## Fix

The pair sources now sit near 0.3 V. `vbg` is 0.32 V plus the Vgs of a pair replica at 10 uA per um, and `vcas` is 0.5 V plus the Vgs of a main-device replica, which keeps 0.15 V or more across the pair. The tail is 660 um wide, 10 % over the plain mirror ratio, because its drain sits far below that of the reference diode. Under `signoff sim` at tt the tail then carries 3.0 mA at 0.23 V, with the pair sources at 0.29 V and the summing nodes at 0.47 V. The first figures above came from plain ngspice runs (see the note "Plain ngspice runs without the kit's compatibility mode").
