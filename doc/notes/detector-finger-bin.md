# nfet_01v8 with 2 um fingers rejected by the model

## Failure

A sink written as `w=6 l=0.5 nf=3` stopped every run at the operating point with "Pclm = -0.177 is not positive", a fatal BSIM4 parameter check.

## Cause

The kit selects its model bin from the finger width and length. The bin reached by these three fingers has a negative `pclm` at every corner tried.

## Fix

The sinks are single 6 um fingers, next to a single 2 um diode. The ratio of 3 is then set by width alone, and the bin is one used elsewhere in the macro.
