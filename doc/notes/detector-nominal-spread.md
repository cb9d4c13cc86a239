# Detector: nominal spread of the swapped paths

## 1. Method

The nominal thresholds of the bench were split between the comparator and the parts ahead of it. The bench figure is `signoff sim signoff/rfvga.toml thresholds --corner C --samples 0`, and the part ahead of the comparator is bench `threshold_estimate` without mismatch. The difference between the two is taken as the comparator's share. The estimator's figure was split further by the tap voltage over the corners, read at the operating point, and by the small-signal gain from the pins to a squarer gate at 600 MHz. What is left is the squarer's own share (sine against DC, curvature and settling). The bench resolves 0.0625 dB.

## 2. Third attempt

The table below gives the split for the third attempt with the moved high taps, as high / low in dB. The bench figures are those of the project note "Detector paths that swap roles", section 5, and the tt figure was run again on 2026-12-23 with the same result. The estimator was run on 2026-12-23.

| Share | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Bench | +0.41 / +0.09 | -0.41 / -0.53 | +1.22 / +0.72 | +0.72 / +0.59 |
| Estimator | +0.59 / +0.34 | -0.34 / -0.41 | +1.48 / +1.23 | +0.74 / +0.53 |
| Comparator (bench less estimator) | -0.18 / -0.25 | -0.07 / -0.12 | -0.26 / -0.51 | -0.02 / +0.06 |
| Tap voltage against tt | 0 / 0 | -0.89 / -0.90 | +0.72 / +0.72 | -0.11 / -0.12 |
| Gain to the squarer gates against tt | 0 / 0 | +0.06 / +0.06 | +0.21 / +0.21 | +0.40 / +0.40 |
| Squarer (rest) | +0.59 / +0.34 | +0.49 / +0.43 | +0.55 / +0.30 | +0.45 / +0.25 |

The tap voltage is the largest share. It came from the string sink's ratio to the `vtail` diode over the corners (note "Detector: tap current"), 1.6 dB between ss_cold and ff_hot. The comparator's share reached -0.5 dB at ff_hot, where the low squarer's signal was smallest. The gain figures are those of the present design, whose path was not changed.

## 3. Present design

These runs were made before the MIM across the buffer degeneration (project note "Detector thresholds over the band") joined the detector, so they describe the squarer and tap changes alone. The adopted detector's figures are in section 8 of the project note "Detector paths that swap roles".

With the cascoded squarer source, the tap current from `vref` and half the load on the high squarers, the taps no longer move and the comparator's share shrank with the larger swing. The table below gives the split, as before, from runs on 2026-12-23.

| Share | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Bench | +0.53 / +0.28 | +0.66 / +0.22 | +0.59 / +0.41 | +0.78 / +0.59 |
| Estimator | +0.60 / +0.35 | +0.70 / +0.26 | +0.75 / +0.57 | +0.81 / +0.59 |
| Comparator (bench less estimator) | -0.07 / -0.07 | -0.04 / -0.04 | -0.16 / -0.16 | -0.03 / 0.00 |
| Gain to the squarer gates against tt | 0 / 0 | +0.06 / +0.06 | +0.21 / +0.21 | +0.40 / +0.40 |
| Squarer (rest) | +0.60 / +0.35 | +0.64 / +0.20 | +0.54 / +0.36 | +0.41 / +0.19 |

The spread of the bench over the four corners fell from 1.63 to 0.25 dB (high) and from 1.25 to 0.37 dB (low). Its largest share is now the path's gain to the squarer gates, which falls by 0.4 dB at ss_hot. The squarer's own share moves by 0.2 dB and the comparator's by 0.13 dB. The common offset of about +0.5 dB (high) and +0.3 dB (low) is left to the taps, which are set on the whole design.
