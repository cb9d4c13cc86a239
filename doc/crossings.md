# gist-rfvga crossing runs

## 1. Cases

The locked corners pair slow devices with high-resistance passives and fast devices with low ones. The crossings below take the other combinations that the supply and temperature ranges allow. They run outside CI through `make crossings`, which uses `crossings/crossings.toml` (the macro configuration with five more corners) and `signoff sim` with no mismatch samples.

| Case | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.62 | -40 | high (the locked corner) |
| `ss_cold_rc_low` | ss | 1.62 | -40 | low |
| `ff_hot_lv` | ff | 1.62 | 85 | low |
| `ff_hot_lv_rc_high` | ff | 1.62 | 85 | high |
| `ss_cold_r_high_c_low` | ss | 1.62 | -40 | resistors high, capacitors low |
| `ss_cold_r_low_c_high` | ss | 1.62 | -40 | resistors low, capacitors high |

The last two cases split the passives, which the kit's corners never do, and serve only to apportion the detector thresholds between the poly and the MIM corner (section 4). `make crossings` does not run them.

Each block's shortest benches are run: `gain_sweep`, `gain_band` and `noise` for the gain path on the extracted core, `thresholds` (nominal, no samples) and `detector_swing` for the detector and comparators, and `bias_startup`, `bias_loop` and `tail_loop` for the bias. `headroom` prints the saturation margins of the Gm pair, its tail and the main devices at code 31 from the schematic operating point.

## 2. Results

The figures below come from one `make crossings` run on commit c7e8085, 2026-12-23, which took 77 s on 8 cores. The target ends with an error, because the two nominal threshold rows miss at three of the four cases.

| Figure | Limit | `ss_cold` | `ss_cold_rc_low` | `ff_hot_lv` | `ff_hot_lv_rc_high` |
|---|---|---|---|---|---|
| Smallest step at 600 MHz (dB) | at least 0.8 | 1.28 | 1.37 | 1.39 | 1.31 |
| Largest step at 600 MHz (dB) | at most 2.4 | 1.87 | 1.85 | 1.85 | 1.85 |
| Lowest maximum-code gain (dB) | at least 6 | 9.62 | 9.51 | 7.02 | 7.01 |
| Highest NF at maximum code (dB) | at most 10 | 6.64 | 6.37 | 7.65 | 8.03 |
| High threshold error, nominal (dB) | +-0.5 | +0.59 | +1.84 | +0.53 | -0.28 |
| Low threshold error, nominal (dB) | +-0.5 | +0.66 | +1.97 | +0.53 | -0.28 |
| Window, nominal (dB) | | 4.74 | 4.68 | 4.81 | 4.81 |
| Preamp gate swing at the low threshold (mV) | at least 30 | 62.6 | 41.4 | 32.2 | 55.6 |
| Common-mode step error after 75 ns (dB) | +-0.3 | -0.002 | -0.001 | -0.004 | -0.008 |
| Bias settling, 1 us ramp (us) | at most 5 | 0.54 | 0.29 | 0.09 | 0.24 |
| Beta-multiplier loop gain peak (dB) | at most -2 | -5.48 | -5.10 | -5.05 | -5.51 |
| Tail loop phase margin (deg) | at least 60 | 83.8 | 83.3 | 83.6 | 84.3 |
| Gm pair margin over saturation (mV) | | 142 | 108 | 156 | 193 |
| Gm tail margin over saturation (mV) | | 160 | 138 | 80 | 112 |
| Main device margin over saturation (mV) | | 425 | 433 | 324 | 313 |
| Load drop at code 31 (V) | | 0.495 | 0.492 | 0.479 | 0.486 |

Every block works at every crossing. Every row that these benches judge is met, except the nominal threshold rows, which stand on the pending list. The 100 us ramp settles inside the band in every case. The thresholds and swing figures are read with the pin level taken in the measure phase at the tone frequency, which moves them by at most one bisection step (0.06 dB) against the earlier AC reading.

## 3. Listed cases

At `ss_cold_rc_low` the nominal thresholds sit 1.84 and 1.97 dB high, against 0.59 and 0.66 dB at the locked `ss_cold`. Section 4 apportions that move. Three recorded attempts at centring the detector (section 5) and the detector whose paths swap roles (note "Detector paths that swap roles") were not adopted, so the case stays listed, with the nominal rows on the pending list.

The gain at `ff_hot_lv` and `ff_hot_lv_rc_high` is the lowest of all cases (7.0 dB), because fast hot devices at 1.62 V have the lowest pair output resistance (gm over gds of 6). It keeps 1 dB over the limit on the extracted core.

## 4. Threshold apportioning

The nominal thresholds of the present detector were run at 600 MHz at the slow and cold cases with the passives in all four combinations (`signoff sim crossings/crossings.toml thresholds --samples 0 -j 2`, 2026-12-23, about 150 s on 2 cores, run folder `build/apportion`). The table below gives them.

| Case | Resistors | Capacitors | High error (dB) | Low error (dB) |
|---|---|---|---|---|
| `ss_cold` | high | high | +0.53 | +0.66 |
| `ss_cold_r_high_c_low` | high | low | +1.16 | +1.28 |
| `ss_cold_r_low_c_high` | low | high | +1.09 | +1.28 |
| `ss_cold_rc_low` | low | low | +1.78 | +1.97 |

The MIM corner moves both thresholds by +0.63 dB and the poly corner by +0.56 and +0.62 dB, and the two add. Plain runs of the same netlists under the kit's compatibility mode split each move into the terms below, for the change from `ss_cold` to the case with that corner low.

| Term | Corner | Share (dB) |
|---|---|---|
| Coupling ratio of the main path | MIM | +0.8 |
| Remaining MIM, outside the coupling and the averaging capacitor | MIM | -0.2 |
| Averaging time constant against the tone's ripple | MIM | 0 |
| Squarer operating point, from the load current of each path | poly | +0.5 |
| Gain ratio of the main and replica buffers | poly | +0.1 |

The note "Detector thresholds centred over corners" gives the method and the corrections.

## 5. Centring attempts

Three attempts at centring the present detector (note "Detector thresholds centred over corners") corrected the coupling ratio with MIM units, lengthened the tails and moved the taps. The third gave the figures below at 600 MHz (`signoff sim crossings/crossings.toml thresholds --samples 0` and `detector_swing`, 2026-12-23, 2 cores). It was not adopted, because its swing run at `ff_hot` stops without a figure and its swing at `ff_hot_lv` is under 30 mV.

| Figure | Limit | `ss_cold` | `ss_cold_rc_low` | `ff_hot_lv` | `ff_hot_lv_rc_high` |
|---|---|---|---|---|---|
| High threshold error, nominal (dB) | +-0.5 | +0.16 | +0.59 | -0.16 | -0.41 |
| Low threshold error, nominal (dB) | +-0.5 | -0.03 | +0.53 | -0.22 | -0.41 |
| Preamp gate swing at the low threshold (mV) | at least 30 | 80.9 | 62.3 | 28.6 | 39.2 |
| Common-mode step error after 75 ns (dB) | +-0.3 | -0.011 | -0.003 | -0.006 | -0.026 |

## 6. Band edges

`make thresholds_band` runs the thresholds bench nominal at 470 and 862 MHz at `tt` and `ss_hot`, outside CI. The table below gives its figures for the present detector (commit 337e96a, 2026-12-23, 4 cores, 104 s) and, for comparison, for the third centring attempt.

| Case | 470 MHz, high / low (dB) | 862 MHz, high / low (dB) | Centring attempt, 470 / 862 MHz, high / low (dB) |
|---|---|---|---|
| `tt` | -0.16 / -0.22 | +0.72 / +0.66 | -0.41 / -0.59, +0.53 / +0.28 |
| `ss_hot` | +0.91 / +1.09 | +1.59 / +1.78 | +0.28 / +0.47, +1.03 / +1.22 |

The bench refers each level to the pins at the tone frequency. The main path rolls off by 0.6 to 0.9 dB from 600 to 862 MHz against the DC replicas, so the thresholds at 862 MHz lie outside +-1.0 dB at `ss_hot` in both versions, and at 470 MHz the low threshold does too with the present detector.
