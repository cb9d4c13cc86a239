# Detector: squarer output source

## 1. Symptom

With the third attempt's swapped paths, `detector_swing` gave a sampled swing of 34.8, 62.6, 18.3 and 24.6 mV at tt, ss_cold, ff_hot and ss_hot against the 30 mV row. The squarer output saw 13.3 kohm at tt and 9.5 kohm at ff_hot in the zero phase, against a poly load of about 49 kohm at tt.

## 2. Cause

The reference current reached the output through a plain PMOS mirror of 6/0.15 um. Its drain resistance was 34 kohm at ss_cold and 13 kohm at ff_hot, in parallel with the load, so the squarer gain followed the mirror instead of the poly and fell at the hot corners. A long mirror does not fit, because the diode must leave the reference drains room at ss_cold, where a long pfet's threshold reaches about 1.1 V.

## 3. Fix

The mirror is now a low-voltage cascode. The mirror devices are 36/0.15 um, so the diode stays short and its overdrive small, and the cascodes are 24/0.5 um with their wells on their sources. Their gate comes from a 4/1.5 um diode at about three times the cascode density, fed by a 2/0.5 um sink from `vbn`, so the mirror devices keep about one cascode overdrive across them. The averaging MIM went from 5.5 x 5.5 um to 3.2 x 3.2 um, so the zero phase settles about as fast as before the larger output resistance.

The table below gives the operating point of the low squarer of path A, which holds its tap, read with `--schematic` probes after the operating point of `detector_swing` (2026-12-23). The mirror's output resistance is ro2 + ro4 + gm4 ro2 ro4 of the output mirror device and its cascode. The source resistance counts every device on the output (mirror, pair and the pair's reflection through the reference devices), taken from an AC current into the output at 1 kHz with the load read separately.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Mirror device Vds / Vdsat (V) | | 0.108 / 0.074 | 0.241 / 0.129 | |
| Output cascode Vds / Vdsat (V) | | 0.697 / 0.121 | 0.438 / 0.214 | |
| Reference device Vds / Vdsat (V) | | 0.244 / 0.081 | 0.699 / 0.161 | |
| Pair Vds / Vdsat, low squarer (V) | | 0.435 / 0.100 | 0.649 / 0.190 | |
| Pair Vds / Vdsat, high squarer at its tap (V) | | 0.176 / 0.112 | 0.413 / 0.209 | |
| Mirror output resistance (kohm) | 1039 | 1823 | 423 | 730 |
| Pair drain resistance (kohm) | 125 | 150 | 104 | 118 |
| Source, every device on the output (kohm) | 146 | 197 | 103 | 134 |
| Load (kohm) | 49.1 | 53.7 | 43.7 | 42.8 |
| Output, zero phase (kohm) | 36.7 | 42.2 | 30.7 | 32.5 |
| Zero-phase time constant (ns) | 4.6 | 6.4 | 3.3 | 3.6 |

The mirror now stays above nine times the load at every corner. The pair's own drain resistance is the larger remaining term, and the whole source stands at 2.4 times the load at ff_hot. A cascode on the pair does not fit, because the high squarer's pair keeps only 64 mV above Vdsat at its tap at ss_cold.

The table below gives `detector_swing` after the change, each from `signoff sim signoff/rfvga.toml detector_swing --corner C --schematic` on 2026-12-23.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| swing_gate_mv | 112.6 | 162.5 | 67.1 | 62.4 |
| cm_step_err75_db | +0.002 | +0.004 | +0.002 | -0.001 |
| cm_step_err_db | +0.008 | +0.017 | +0.016 | -0.006 |
