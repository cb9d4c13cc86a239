# Detector thresholds under mismatch

## Failure

The nominal thresholds are within 0.35 dB at all three corners, but two mismatch samples at tt gave high-threshold errors of +1.3 and -2.9 dB and low-threshold errors at the +4 and -4 dB bracket edges. The window was 2.1 and 5.9 dB.

## Cause

At the low threshold the detector output moves about 100 mV at tt and 50 mV at the other corners, and the offsets between the main path and a replica path reach the same order. The estimates below are output-referred sigma at tt, for one replica against the main path.

| Source | Mechanism | Sigma |
|---|---|---|
| Replica pair, 4/0.15 um PMOS, about 12 mV | adds linearly to the 58 mV tap difference, 2 x 12 / 58 of the reading | 40 mV |
| Buffer sinks, about 0.8 uA each | 6 mV on one squarer gate through the 8 kohm load, times gm x R of the squarer (4.4) | 55 mV |
| Squarer pairs, 3/0.5 um, about 3.3 mV | same gain of 4.4 | 30 mV |

The main pair offset adds its square to the reading and moves the mean by about 0.1 dB. The comparator adds under 1 mV.

## Fix

Not fixed in this cut. The squarer gain from gate voltage to output must fall by several times against its square-law gain, which points to a squarer biased near its threshold or fed from a tail, and the replica pairs need several times the area at the same threshold voltage. A class-AB trial with a 160 um diode cut the squarer gain to 1.7 at tt, but the low-threshold swing at ss_cold fell to 22 mV, because the load share drops to 8 % there (see the sink note).
