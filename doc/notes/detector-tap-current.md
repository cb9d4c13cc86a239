# Detector: tap current

## 1. Symptom

With the cascoded squarer source, the threshold estimator (bench `threshold_estimate`, 12 samples, 2026-12-23) gave a sigma of 0.46 dB (high) and 0.44 dB (low) at tt for the difference between every device mismatched and the tap current chain made quiet. With only that chain mismatched it gave 0.36 and 0.40 dB at ff_hot. Without mismatch the string current was 17.6 uA at tt, 14.5 uA at ss_cold, 21.4 uA at ff_hot and 20.0 uA at ss_hot, so the high tap went from 122.4 mV at ss_cold to 147.3 mV at ff_hot.

## 2. Cause

The string sink was a 4/0.5 um copy of the 10/0.5 um `vtail` diode, which is itself a copy of the tail reference's pass device behind its error amplifier. Every tap is that current times a poly string, so the mismatch of the whole chain moved both thresholds together. The 4 um sink also ran at its own drain voltage and at a narrow-width threshold, so its ratio to the diode moved by about 0.9 dB of tap over the corners. The diode cannot grow, because it matches the Gm tail fingers.

## 3. Fix

The taps take a chain of their own from `vref`. Four equal poly units divide `vref` by four, and a PMOS-input amplifier (16/2 um pair, 4/2 um loads, 10 uA tail from a low-density copy of `vtail`) forces that 0.3 V across a 17 kohm poly resistor through one 4/0.5 um pass device at the bottom of the string. No mirror lies between `vref` and the taps. The loop gain is 38 dB at tt with 69 degrees of phase margin at 5.9 MHz. The resistor was set for the tt string current of the previous sink (17.6 uA), so the taps at tt stay where they were. Without mismatch the high tap is now 135.0 to 136.0 mV and the low tap 76.0 to 76.5 mV over the four corners (`--schematic` probes in `detector_swing`, 2026-12-23).

With the new chain the `vtail` chain alone still moved the high threshold by 0.10 dB sigma at tt, because it sets the buffer's output level and the taps no longer follow it. The high squarer read the common-mode difference between its two roles at 5 mdB/mV, against 1 mdB/mV for the low one, because its pair came within about 0.14 V of Vdsat at its tap with the larger output resistance. The high squarers now take half the load (75 um of poly), which cut their reading to 0.7 mdB/mV (estimator at tt with the string moved by -+10 mV, 2026-12-23).

## 4. Result

The table below gives the estimator's sigma over 12 samples (seeds 1 to 12) as high / low in dB. The chain term is the sigma of the difference, seed by seed, between every device mismatched and both current chains quiet (the tap chain and the `vtail` chain with the detector's PMOS copy), so the other draws cancel.

| Case | tt | ff_hot |
|---|---|---|
| Previous sink, chain term | 0.46 / 0.44 | |
| Previous sink, chain alone mismatched | 0.44 / 0.43 | 0.36 / 0.40 |
| Own chain, chain term | 0.10 / 0.09 | 0.10 / 0.10 |
| Own chain, `vtail` chain alone mismatched | 0.04 / 0.01 | |
| Own chain, every device mismatched | 0.17 / 0.35 | 0.17 / 0.35 |
| Own chain, both chains quiet | 0.17 / 0.38 | 0.16 / 0.38 |

The chain term is within the 0.15 dB of the budget at both corners. The estimator leaves the comparator out, so these figures fall short of the bench's.

## 5. Thresholds bench

These runs were made before the MIM across the buffer degeneration (project note "Detector thresholds over the band") joined the detector, so they describe the squarer and tap changes alone. The adopted detector's figures are in section 8 of the project note "Detector paths that swap roles".

The table below gives the thresholds of the present design with the taps of the third attempt unchanged, from `signoff sim signoff/rfvga.toml thresholds --corner C --samples 30 -j 2` on 2026-12-23, as mean -+3 sigma in dB. The third attempt's sigma with the moved taps (project note "Detector paths that swap roles", section 5) is given for comparison.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Sigma high / low | Third attempt, sigma high / low |
|---|---|---|---|---|---|
| tt | -0.23/+1.16 | -0.80/+1.00 | 4.28 | 0.23 / 0.30 | 0.49 / 0.55 |
| ss_cold | -0.15/+1.37 | -1.06/+1.13 | 4.35 | 0.25 / 0.36 | 0.66 / 0.57 |
| ff_hot | -0.15/+1.28 | -0.77/+1.22 | 4.20 | 0.24 / 0.33 | 0.43 / 0.55 |
| ss_hot | +0.07/+1.43 | -0.56/+1.40 | 4.19 | 0.23 / 0.33 | 0.42 / 0.46 |

Every row is met at the four corners with about 1 dB of margin, and the mean sits +0.47 to +0.75 dB (high) and +0.04 to +0.42 dB (low) over nominal, which the taps are left to remove.
