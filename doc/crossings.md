# gist-rfvga crossing runs

## 1. Cases

The locked corners pair slow devices with high-resistance passives and fast devices with low ones. The crossings below take the other combinations that the supply and temperature ranges allow. They run outside CI through `make crossings`, which uses `crossings/crossings.toml` (the macro configuration with six more corners) and `signoff sim` with no mismatch samples.

| Case | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.62 | -40 | high (the locked corner) |
| `ss_cold_rc_low` | ss | 1.62 | -40 | low |
| `ff_hot_lv` | ff | 1.62 | 85 | low |
| `ff_hot_lv_rc_high` | ff | 1.62 | 85 | high |
| `ff_cold` | ff | 1.98 | -40 | low (the earliest logic clock edge) |
| `ss_cold_r_high_c_low` | ss | 1.62 | -40 | resistors high, capacitors low |
| `ss_cold_r_low_c_high` | ss | 1.62 | -40 | resistors low, capacitors high |

The last two cases split the passives, which the kit's corners never do, and serve only to apportion the detector thresholds between the poly and the MIM corner (section 4). `make crossings` does not run them.

Each block's shortest benches are run: `gain_sweep`, `gain_band` and `noise` for the gain path on the extracted core, `thresholds` (nominal, no samples), `detector_swing`, `logic_clock` and `tap_loop` for the detector and comparators, and `bias_startup`, `bias_loop` and `tail_loop` for the bias. `headroom` prints the saturation margins of the Gm pair, its tail and the main devices at code 31 from the schematic operating point.

## 2. Results

The figures below come from one `make crossings` run on commit 8626834, whose circuits and benches are those of the CI run at 319ca79, on 2026-12-23. It took 145 s on 8 cores beside one loop deck. The target ends with an error, because the two nominal threshold rows miss at `ff_hot_lv` (section 3).

| Figure | Limit | `ss_cold` | `ss_cold_rc_low` | `ff_hot_lv` | `ff_hot_lv_rc_high` | `ff_cold` |
|---|---|---|---|---|---|---|
| Smallest step at 600 MHz (dB) | at least 0.8 | 1.29 | 1.38 | 1.40 | 1.32 | 1.34 |
| Largest step at 600 MHz (dB) | at most 2.4 | 1.86 | 1.85 | 1.84 | 1.84 | 1.88 |
| Lowest maximum-code gain (dB) | at least 6 | 8.96 | 9.06 | 6.57 | 6.31 | 9.64 |
| Highest NF at maximum code (dB) | at most 10 | 6.64 | 6.37 | 7.65 | 8.03 | 6.15 |
| High threshold error, nominal (dB) | +-0.5 | -0.31 | +0.44 | +0.94 | +0.06 | -0.44 |
| Low threshold error, nominal (dB) | +-0.5 | -0.44 | +0.31 | +0.94 | +0.19 | -0.44 |
| Preamp gate swing at the low threshold (mV) | at least 30 | 196.7 | 123.1 | 64.2 | 120.6 | 160.3 |
| Common-mode step error after 75 ns (dB) | +-0.3 | +0.005 | +0.001 | +0.001 | +0.004 | +0.002 |
| Logic clock lead margin (ns) | at least 0 | 0.95 | 0.95 | 2.07 | 2.07 | 0.39 |
| Logic clock late margin (ns) | at least 0 | 1.29 | 1.29 | 1.97 | 1.97 | 3.74 |
| Bias settling, 1 us ramp (us) | at most 5 | 0.54 | 0.29 | 0.09 | 0.24 | 0.10 |
| Beta-multiplier loop gain peak (dB) | at most -2 | -5.48 | -5.10 | -5.05 | -5.52 | -5.33 |
| Tail loop phase margin (deg) | at least 60 | 83.8 | 83.3 | 83.6 | 84.3 | 81.3 |
| Tap loop phase margin (deg) | at least 60 | 70.4 | 68.3 | 68.7 | 71.9 | 61.8 |
| Gm pair margin over saturation (mV) | | 138 | 103 | 150 | 189 | 454 |
| Gm tail margin over saturation (mV) | | 161 | 139 | 81 | 113 | 200 |
| Main device margin over saturation (mV) | | 421 | 428 | 320 | 309 | 450 |
| Load drop at code 31 (V) | | 0.500 | 0.498 | 0.484 | 0.490 | 0.496 |

Every block works at every crossing, and every row that these benches judge is met except the nominal threshold rows at `ff_hot_lv`. The 100 us ramp settles inside the band in every case. At `ff_cold` the logic clock rises 2.26 ns after the falling edge of `clk` and the flags settle in 0.17 ns, the earliest edge the ranges allow, against the 2.0 and 0.3 ns that the flow times at the fast library.

## 3. Listed cases

At `ff_hot_lv` both nominal thresholds sit 0.94 dB high, against +0.19 and +0.31 dB at `ff_hot`, which differs only in its 1.98 V supply. The thresholds rise with a falling supply by about 1.4 dB/V (at tt, -0.31 dB at 1.98 V and +0.19 dB at 1.62 V, `signoff sim signoff/rfvga.toml thresholds --corner tt --samples 0 --at vdd=V`, 2026-12-23). The squarer gates, the buffer loads and the tap string's centre all hang from `vdd`, so the squarer pairs and their cascoded source lose room at low supply, most at the hot fast corner where the high squarer's pair sits nearest triode at its tap. The case is listed. With the sigma of `ff_hot` in the CI run at 319ca79 the low threshold there would reach about +1.9 dB at mean + 3 sigma, inside the +-2.5 dB of the specification. That is an estimate, and no mismatch run was made at the crossing. The nominal rows are judged at the locked corners only.

The maximum-code gain at `ff_hot_lv_rc_high` is 6.31 dB, the lowest of all cases, because fast hot devices at 1.62 V have the lowest pair output resistance (gm over gds of 6), and the two detector paths load the output more than the detector of release 0.4 (7.01 dB there). It keeps 0.31 dB over the limit on the extracted core.

## 4. Threshold apportioning of the auto-zeroed detector

The nominal thresholds of the auto-zeroed detector of release 0.4 were run at 600 MHz at the slow and cold cases with the passives in all four combinations (`signoff sim crossings/crossings.toml thresholds --samples 0 -j 2`, 2026-12-23, about 150 s on 2 cores, run folder `build/apportion`). The table below gives them.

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

## 5. Centring attempts of the auto-zeroed detector

Three attempts at centring the auto-zeroed detector (note "Detector thresholds centred over corners") corrected the coupling ratio with MIM units, lengthened the tails and moved the taps. The third gave the figures below at 600 MHz (`signoff sim crossings/crossings.toml thresholds --samples 0` and `detector_swing`, 2026-12-23, 2 cores). It was not adopted, because its swing run at `ff_hot` stops without a figure and its swing at `ff_hot_lv` is under 30 mV. The swapped paths replaced that detector, and their nominal thresholds are centred as section 8 of the note "Detector paths that swap roles" describes.

| Figure | Limit | `ss_cold` | `ss_cold_rc_low` | `ff_hot_lv` | `ff_hot_lv_rc_high` |
|---|---|---|---|---|---|
| High threshold error, nominal (dB) | +-0.5 | +0.16 | +0.59 | -0.16 | -0.41 |
| Low threshold error, nominal (dB) | +-0.5 | -0.03 | +0.53 | -0.22 | -0.41 |
| Preamp gate swing at the low threshold (mV) | at least 30 | 80.9 | 62.3 | 28.6 | 39.2 |
| Common-mode step error after 75 ns (dB) | +-0.3 | -0.011 | -0.003 | -0.006 | -0.026 |

## 6. Band edges

`make thresholds_band` runs the thresholds bench nominal at 470, 600 and 862 MHz at `tt` and `ss_hot`, outside CI. The table below gives its figures for the swapped paths (commit f526c7a, whose circuits are those of the CI run at 319ca79, 2026-12-23, 3 cores, 111 s). Each level is referred to the pins at the tone frequency.

| Case | 470 MHz, high / low (dB) | 600 MHz, high / low (dB) | 862 MHz, high / low (dB) |
|---|---|---|---|
| `tt` | -0.19 / -0.19 | -0.06 / -0.06 | +0.19 / +0.19 |
| `ss_hot` | +0.31 / +0.31 | +0.44 / +0.44 | +0.81 / +0.81 |

The thresholds at 470 and 862 MHz lie within 0.13 and 0.38 dB of the 600 MHz figures, against the 1.0 dB aimed at, because the MIM across each buffer's degeneration puts a zero on the pole of its load (note "Detector thresholds over the band"). The auto-zeroed detector of release 0.4 (commit 337e96a) gave -0.16 / -0.22 and +0.72 / +0.66 dB at `tt` and +0.91 / +1.09 and +1.59 / +1.78 dB at `ss_hot`, at 470 and 862 MHz.
