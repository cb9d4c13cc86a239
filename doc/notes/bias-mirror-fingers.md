# Bias: mirror ratio and finger width

## 1. Symptom

With the core at 20 uA a branch, the `vbn` diode (`Mn3`, W=10) carried 54.3 uA instead of the 50 uA that the 2.5 to 1 PMOS ratio gives, so the Gm tails would have run 9 % high at tt.

## 2. Cause

The core PMOS devices were single 10 um fingers and the `vbn` copy was five 5 um fingers. The kit models differ with finger width, and the drain voltages of the two were equal to within 10 mV, so the error came from the layout of the devices rather than from channel-length modulation.

## 3. Fix

Every PMOS device on `pref` now uses 5 um fingers, and the NMOS core devices use 2 um fingers. The `vbn` diode is one 10 um finger, the finger of the Gm tails, so that the tails copy it at its own density. `Mn3` now carries 50.5 uA at tt. A W=10 mirror on `vbn` sinks 44.7 uA at a drain voltage of 0.2 V, because of channel-length modulation at L=0.5.
