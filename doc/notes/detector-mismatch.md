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

## Second attempt

### Method

Every mismatch figure below comes from the operating point with zero input, which takes about 0.5 s a sample instead of a full bisection. For each sample the separations vdet - vrefh and vdet - vrefl were compared with their nominal values. Because the main path's drop is proportional to power, a change d on a nominal separation D moves that threshold by about 10 log10((D + d) / D). Comparator offset and buffer gain mismatch are left out. To find the dominant devices, the mismatch of one device group at a time was switched off by giving those instances a very large `mult`, which in this kit scales only the mismatch term. This was done in scratch copies only. The netlists differ from the bench decks, so the draws are comparable with the bench's samples only as a spread and not one by one.

The table below gives the rms change of each separation at tt over 30 samples for the current detector, and with one group quiet (20 samples each).

| Case | High, mV rms | Low, mV rms |
|---|---|---|
| Nominal separation | 292 | 106 |
| All devices mismatched | 145 | 100 |
| Pairs quiet | 104 | 102 |
| Tails quiet | 109 | 80 |
| Sinks quiet | 96 | 87 |
| Diodes quiet | 120 | 102 |
| Squarers quiet | 115 | 100 |
| Sink reference quiet | 123 | 98 |

Over 20 samples the current detector gives 80 and 69 mV rms against nominal separations of 161 and 48 mV at ss_cold, and 123 and 118 mV against 140 and 49 mV at ff_hot. Two samples of the thresholds bench at ss_cold gave high-threshold errors of +1.53 and -2.84 dB, low-threshold errors of +4 (the bracket edge) and -2.34 dB, and windows of 2.34 and 4.31 dB.

No single group dominates. Every group contributes 40 to 60 mV, because every error reaches the output through the small residual load current and then through the squarer's common-mode gain of about 4.4. Resizing any one group cannot bring the low separation's spread near the 15 to 20 mV that a three-sigma error of 2 dB needs.

### Trial circuit

A path that rejects its own common mode was tried instead. Its parts are listed below.

| Part | Trial sizing |
|---|---|
| Buffer | NMOS pair 4/0.15 um on a 92 uA tail from `vbn`, 10 kohm loads to `vdd`, centre tap at 1.03 V |
| Common-mode tap | 40 kohm from each buffer output to the gate of the reference device |
| Squarer | 1/1 um devices on each buffer output and a two-finger reference device on the tap, sources joined on a 48 uA tail |
| Output | reference device current mirrored by PMOS 20/0.5 um into the output, 25 kohm to a node at 0.84 `vdd` shared by the three paths |

With square-law devices the output current is the pair current minus the reference current, 2 K v^2, whatever the common mode, the tail current or the squarer's own bias. The sinks and the diode are gone, so the residual-current terms vanish. The detector current stays near 0.45 mA at tt.

The table below gives the results at tt over 30 samples, and at the other corners over 20 samples.

| Variant | Corner | High, mV rms | Low, mV rms | Nominal high / low, mV |
|---|---|---|---|---|
| Equal pairs in all paths | tt | 45 | 44 | 225 / 83 |
| Equal pairs in all paths | ss_cold | 43 | 51 | 285 / 121 |
| Replica pairs 16/0.3 um, mirror 40/0.5 um | tt | 38 | 31 | 368 / 175 |
| Replica pairs 16/0.3 um, mirror 40/0.5 um | ss_cold | 42 | 33 | 381 / 229 |
| Replica pairs 16/0.3 um, mirror 40/0.5 um | ff_hot | 32 | 27 | 297 / 119 |

The larger replica pairs raise the replica gain, so the nominal separations in the last rows are those of the old taps and not those of the main path. Re-tapped to the main path's gain at 600 MHz, the low separation would be about 60 mV at tt. A spread of 31 mV rms against 60 mV is still near 2 dB sigma. With the input pairs quiet the low spread falls to 18 mV, and the squarers, the mirror, the resistors and the tails each leave 24 to 27 mV when made quiet on their own.

### Why it still fails

The squarer's signal is a small part of its bias current. At the low threshold the per-side input of the squarer must stay near a third of its overdrive u, or the peaks at the high threshold leave the square law. A threshold difference dVt between the pair and the reference device then gives an error of about 2 u dVt / v^2, roughly 18 dVt / u of the reading. With u near 0.3 V, a 3 % reading error needs dVt near 0.5 mV, which takes about 50 um^2 per device. In the main path these gates carry the 600 MHz signal behind a 20 fF coupling and a buffer load of a few kohm, so the devices cannot be made that large. The replica pairs, the mirror and the tails can be enlarged, but the main squarer sets a floor of about 1 dB sigma for the low threshold.

### Result

Neither variant was tapped against the main path, and neither was run on the thresholds or swing benches. The cells were therefore left as they were, and their nominal figures are unchanged. Meeting the rows untrimmed probably needs the mismatch between paths removed rather than reduced, for example one squarer shared in time between the RF input and the reference taps, with the comparison made on stored samples.

The swing bench now also prints `cm_step_err75_db`, the error 75 ns after the common-mode step. Its final readings were moved to 100 ns after the reading they are compared with, so that both fall at the same phase of the comparator clock. With the current cells it gives the following figures.

| Corner | swing_low_mv | cm_step_err_db | cm_step_err75_db |
|---|---|---|---|
| tt | 104.95 | -0.22 | -0.0004 |
| ss_cold | 49.31 | -4.00 | -0.009 |
| ff_hot | 49.20 | -0.31 | -0.0006 |

The 20 ns error at ss_cold reads -4.00 dB where the earlier timing gave -3.61 dB, because its final reading now lies 120 ns after the step instead of 70 ns.

## Third attempt

The third attempt took the second attempt's common-mode-rejecting path and brought its nominal into line, in a scratch copy of the project. Replica pairs of a different geometry from the main pair first spread the high-threshold error by about 1.6 dB between corners. The undegenerated buffer then compressed at the high threshold by 15 % in amplitude at ss_cold against 8 % at tt and 5 % at ff_hot, which spread the bench errors over 2.2 dB. Two tails joined by 2 kohm of poly cut that compression to 1 to 2.5 %.

The variant differs from the present cell as listed below.

| Part | Third-attempt sizing |
|---|---|
| Buffer | NMOS pair 4/0.15 um on two 12/0.5 um tails from `vbn`, 2 kohm of poly between the sources, loads of about 11 kohm with a 40 kohm common-mode tap a side |
| Squarer | 2/1 um pair on the buffer outputs, 4/1 um two-finger reference device on the tap, one 12/0.5 um tail, reference current through a PMOS 80/2 um mirror and subtracted at the output |
| Output | about 36 kohm to a node near 0.85 `vdd` shared by the three paths, 4 x 4 um MIM for averaging |
| Replica pairs | 16/0.6 um in four fingers, main pair kept at 4/0.15 um |
| String | taps giving 66.9 mV (high) and 41.1 mV (low) across the replica inputs, centre tap at 1.03 V |

The thresholds bench gave the nominal errors below with this variant, and the detector drew 0.51 mA at tt.

| Corner | high_err_db | low_err_db | window_db | swing_low_mv | cm_step_err_db | cm_step_err75_db |
|---|---|---|---|---|---|---|
| tt | -0.344 | +0.219 | 4.24 | 82.2 | -0.039 | -0.001 |
| ss_cold | +0.219 | -0.219 | 5.24 | 102.7 | +0.814 | +0.030 |
| ff_hot | -0.094 | -0.031 | 4.74 | 50.6 | -0.138 | -0.003 |

Thirty samples at tt gave the figures below.

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row |
|---|---|---|---|---|---|
| high_err_db | -0.229 | 0.718 | -2.384 | +1.926 | met |
| low_err_db | -0.156 | 1.834 | -5.658 | +5.346 | missed |
| window_db | 4.734 | 1.626 | -0.145 | 9.612 | missed |

Made quiet one group at a time over 10 samples, the squarers alone leave 19 mV rms on a 68 mV low separation, the tails 8 mV and the resistors 5 mV. The squarer error comes from the threshold difference between the pair and its reference device. The pair cannot grow, because its gates load the 11 kohm buffer output at 600 MHz, and the reference must keep the pair's length to follow the same square law. A three-sigma error of 2.5 dB needs a total spread near 13 mV, so the rows stay out of reach within this architecture.

The variant was not adopted in this cut. It meets the high-threshold row at tt, but its 20 ns common-mode error at ss_cold is 0.81 dB, its swing bench stopped at a clock edge with the replica junction areas written per finger, and it was not run in the closed loop. Removing the mismatch between paths, for example by sharing one squarer in time between the RF input and the reference taps, or by a trim, remains the open route. Either changes the architecture and needs its own review first.
