# Detector: squarer output source

## 1. Symptom

With the third attempt's swapped paths, `detector_swing` gave a sampled swing of 34.8, 62.6, 18.3 and 24.6 mV at tt, ss_cold, ff_hot and ss_hot against the 30 mV row. The squarer output saw 13.3 kohm at tt and 9.5 kohm at ff_hot in the zero phase, against a poly load of about 49 kohm at tt.

## 2. Cause

The reference current reached the output through a plain PMOS mirror of 6/0.15 um. Its drain resistance was 34 kohm at ss_cold and 13 kohm at ff_hot, in parallel with the load, so the squarer gain followed the mirror instead of the poly and fell at the hot corners. A long mirror does not fit, because the diode must leave the reference drains room at ss_cold, where a long pfet's threshold reaches about 1.1 V.

## 3. Fix

The mirror is now a low-voltage cascode. The mirror devices are 36/0.15 um, so the diode stays short and its overdrive small, and the cascodes are 24/0.5 um with their wells on their sources. Their gate comes from a 4/1.5 um diode at about three times the cascode density, fed by a 2/0.5 um sink from `vbn`, so the mirror devices keep about one cascode overdrive across them. The averaging MIM went from 5.5 x 5.5 um to 3.2 x 3.2 um, so the zero-phase time constant stays at or under 6.4 ns (ss_cold) with the larger output resistance. The third attempt gave 5.8 ns for its nominal 40 kohm, but its true output resistance was lower, and it settled in 1.3 to 3.6 ns over the corners.

The high squarers later took half the load (note "Detector: tap current"). The table below gives the operating point of the present design, with the squarers of path A holding their taps, read with `--schematic` probes after the operating point of `detector_swing` (2026-12-23). The mirror's output resistance is ro2 + ro4 + gm4 ro2 ro4 of the output mirror device and its cascode in the low squarer. The source resistance counts every device on the low squarer's output (mirror, pair and the pair's reflection through the reference devices), from an AC current into the output at 1 kHz with the load read separately, before the high load was halved.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Mirror device Vds / Vdsat, low squarer (V) | 0.171 / 0.099 | 0.109 / 0.074 | 0.240 / 0.130 | 0.210 / 0.128 |
| Output cascode Vds / Vdsat, low squarer (V) | 0.587 / 0.166 | 0.743 / 0.120 | 0.422 / 0.214 | 0.437 / 0.212 |
| Reference device Vds / Vdsat, low squarer (V) | 0.466 / 0.119 | 0.281 / 0.080 | 0.665 / 0.162 | 0.509 / 0.161 |
| Pair Vds / Vdsat, low squarer (V) | 0.522 / 0.143 | 0.423 / 0.101 | 0.634 / 0.188 | 0.622 / 0.187 |
| Mirror device Vds / Vdsat, high squarer (V) | 0.179 / 0.096 | 0.120 / 0.070 | 0.247 / 0.128 | 0.217 / 0.126 |
| Pair Vds / Vdsat, high squarer (V) | 0.439 / 0.158 | 0.342 / 0.112 | 0.556 / 0.205 | 0.576 / 0.203 |
| Mirror output resistance (kohm) | 1051 | 1950 | 401 | 748 |
| Pair drain resistance (kohm) | 123 | 147 | 102 | 117 |
| Source, every device on the output (kohm) | 146 | 197 | 103 | 134 |
| Load (kohm) | 49.1 | 53.7 | 43.7 | 42.8 |
| Output, zero phase (kohm) | 36.6 | 42.1 | 30.4 | 32.4 |
| Zero-phase time constant (ns) | 4.6 | 6.4 | 3.2 | 3.6 |

The mirror stays above nine times the load at every corner. The pair's own drain resistance is the larger remaining term, and the whole source stands at 2.4 times the load at ff_hot. A cascode on the pair would take the room that the high squarer's pair needs at ss_cold.

The table below gives `detector_swing` of the present design, from `signoff sim signoff/rfvga.toml detector_swing --corner C` on 2026-12-23.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| swing_gate_mv | 112.1 | 165.7 | 65.3 | 62.4 |
| cm_step_err75_db | +0.001 | +0.004 | +0.001 | +0.001 |
| cm_step_err_db | +0.018 | +0.023 | +0.011 | +0.009 |
