# gist-rfvga crossing runs

## 1. Cases

The locked corners pair slow devices with high-resistance passives and fast devices with low ones. The crossings below take the other combinations that the supply and temperature ranges allow. They run outside CI through `make crossings`, which uses `crossings/crossings.toml` (the macro configuration with three more corners) and `signoff sim` with no mismatch samples.

| Case | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.62 | -40 | high (the locked corner) |
| `ss_cold_rc_low` | ss | 1.62 | -40 | low |
| `ff_hot_lv` | ff | 1.62 | 85 | low |
| `ff_hot_lv_rc_high` | ff | 1.62 | 85 | high |

Each block's shortest benches are run: `gain_sweep`, `gain_band` and `noise` for the gain path on the extracted core, `thresholds` (nominal, no samples) and `detector_swing` for the detector and comparators, and `bias_startup`, `bias_loop` and `tail_loop` for the bias. `headroom` prints the saturation margins of the Gm pair, its tail and the main devices at code 31 from the schematic operating point.

## 2. Results

The figures below come from one `make crossings` run on commit ab5c27f, 2026-12-22, which took 128 s on 8 cores.

| Figure | Limit | `ss_cold` | `ss_cold_rc_low` | `ff_hot_lv` | `ff_hot_lv_rc_high` |
|---|---|---|---|---|---|
| Smallest step at 600 MHz (dB) | at least 0.8 | 1.28 | 1.37 | 1.39 | 1.31 |
| Largest step at 600 MHz (dB) | at most 2.4 | 1.87 | 1.85 | 1.85 | 1.85 |
| Lowest maximum-code gain (dB) | at least 6 | 9.62 | 9.51 | 7.02 | 7.00 |
| Highest NF at maximum code (dB) | at most 10 | 6.65 | 6.37 | 7.66 | 8.04 |
| High threshold error, nominal (dB) | | +0.53 | +1.78 | +0.53 | -0.34 |
| Low threshold error, nominal (dB) | | +0.66 | +1.97 | +0.53 | -0.34 |
| Window, nominal (dB) | | 4.68 | 4.62 | 4.81 | 4.81 |
| Preamp gate swing at the low threshold (mV) | at least 30 | 63.2 | 41.6 | 32.3 | 56.2 |
| Common-mode step error after 75 ns (dB) | +-0.3 | -0.001 | 0.000 | -0.002 | -0.006 |
| Bias settling, 1 us ramp (us) | at most 5 | 0.54 | 0.29 | 0.09 | 0.24 |
| Beta-multiplier loop gain peak (dB) | at most -2 | -5.48 | -5.10 | -5.05 | -5.51 |
| Tail loop phase margin (deg) | at least 60 | 83.8 | 83.3 | 83.6 | 84.3 |
| Gm pair margin over saturation (mV) | | 142 | 108 | 156 | 193 |
| Gm tail margin over saturation (mV) | | 160 | 138 | 80 | 112 |
| Main device margin over saturation (mV) | | 425 | 433 | 324 | 313 |
| Load drop at code 31 (V) | | 0.495 | 0.492 | 0.479 | 0.486 |

Every block works at every crossing, and every row that these benches judge is met. The 100 us ramp settles inside the band in every case.

## 3. Listed cases

One case is listed rather than mended. At `ss_cold_rc_low` the nominal thresholds sit 1.8 and 2.0 dB high, against 0.5 and 0.7 dB at the locked `ss_cold`. The main path's 20 fF MIM coupling falls with the capacitor corner while the buffer's gate capacitance rises with the slow devices, so the main path's gain over the replica's falls. The error is inside +-2.5 dB on its own, but with the mismatch spread of the threshold rows it would miss them there too. Those rows already stand on the pending list, and no row is added for this case. The fix belongs with the detector's next attempt: a coupling ratio held by MIM, for example a MIM shunt at the buffer gate that dominates the gate capacitance, as the attenuator taps do.

The gain at `ff_hot_lv` and `ff_hot_lv_rc_high` is the lowest of all cases (7.0 dB), because fast hot devices at 1.62 V have the lowest pair output resistance (gm over gds of 6). It keeps 1 dB over the limit on the extracted core.
