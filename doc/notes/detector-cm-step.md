# Detector recovery from the common-mode step at ss_cold

## Failure

With a tone at the low threshold, the detector reading 20 ns after a 0.33 V output common-mode step was within 0.22 dB at tt and 0.30 dB at ff_hot, but -3.6 dB (rising step) and +1.6 dB (falling step) at ss_cold.

## Cause

A rising step lifts the main pair gates by about 0.27 V through the coupling. At 1.62 V and -40 C the tail then has about 0.2 V across it and drops out of saturation until the coupling recovers. The output node is also slow at this corner, because two comparator inputs (about 0.19 pF each) sit on it beside the 0.1 pF averaging capacitor, which gives about 11 ns through the 23 kohm load.

## Fix

Not fixed in this cut. A lower centre tap gives the tail more room on a rising step but takes the pair toward triode on a falling step at ff_hot. A smaller preamp pair would speed up the output at the cost of comparator offset.
