# Bias: vcas settling after a code change

## 1. Symptom

The first `vcas` rail was the diode-connected main-device replica itself, fed with 200 uA and with its source on a poly resistor that set the 0.45 V offset. With 5.4 pF of MIM on each of `vcas` and the resistor node, a step of 0.8 pF of gate charged from the rail drooped `vcas` by 137 mV at tt, and the rail took 71 ns to come back within 12 mV. More MIM on either node made the droop smaller but the recovery slower.

## 2. Cause

The offset resistor (about 2.2 kohm) is in series with the replica's 1/gm, so the rail's low-frequency impedance is close to 2.9 kohm. The charge taken from the rail ends up shared with the resistor node, which then relaxes with the sum of both capacitances through that impedance, about 30 ns. Because the resistor's drop is the 0.45 V offset itself, its value scales as 0.45 V over the branch current and cannot be made small within the 0.4 mA budget.

## 3. Fix

The replica now runs alone at 20 uA, and the rail is a PMOS source follower (`Mf`, 200 uA) whose gate is the replica voltage shifted down by a matched PMOS diode (`Mg`) at the same 2 uA/um. The follower has no resistor in series, so the rail impedance is its own 1/gm. The same 0.8 pF step now droops `vcas` by 131 mV and settles as listed below.

The table gives the time from the driver edge until `vcas` stays within each error band.

| Corner | 12 mV | 5 mV | 2 mV |
|---|---|---|---|
| tt | 10.6 ns | 13.1 ns | 15.5 ns |
| ss_cold | 14.6 ns | 17.9 ns | 21.1 ns |
| ff_hot | 7.8 ns | 9.7 ns | 11.5 ns |

The follower and its level shift are 0.2 um long. At 0.15 um the drain-voltage difference between them (1.25 V against 0.77 V) put `vcas` 56 mV below the replica at tt, and at 0.25 um the follower gate fell to 0.13 V at ss_cold, where the 10 uA sink below it leaves saturation. At 0.2 um `vcas` is 16 mV below the replica at tt and the gate sits at 0.20 V at ss_cold.

These figures come from a plain transient of the bias alone with one kit inverter from `vcas` switching 0.8 pF of MIM, plus the 0.8 pF of MIM that the splitting array keeps on the rail. They are not a bench of the project.
