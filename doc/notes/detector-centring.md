# Detector thresholds centred over corners

## 1. Failure

Without mismatch, the thresholds of the auto-zeroed detector moved with the corner. At 600 MHz they stood between -0.34 and +1.22 dB at the four locked corners and reached +1.78 and +1.97 dB at the crossing `ss_cold_rc_low`. The closed loop keeps the maximum-code output 1.4 dB above the low threshold, so a mean error of that size leaves the loop at code 31, and every 0.1 dB of mean is also taken from the margin left to mismatch.

The table below gives the nominal errors of the cell as it stood, from `signoff sim crossings/crossings.toml thresholds --samples 0 -j 2` on 2026-12-23 (run folders `build/apportion` and `build/base600`). Those runs used the bench before the correction described in section 4.2. On the corrected bench the same cell gives +0.03 and -0.03 dB at `tt` and +1.84 and +1.97 dB at `ss_cold_rc_low`, the same within one bisection step (run folder `build/oldnewbench`).

| Case | Resistors | Capacitors | High (dB) | Low (dB) |
|---|---|---|---|---|
| `tt` | typical | typical | +0.03 | -0.03 |
| `ss_cold` | high | high | +0.53 | +0.66 |
| `ss_cold_r_high_c_low` | high | low | +1.16 | +1.28 |
| `ss_cold_r_low_c_high` | low | high | +1.09 | +1.28 |
| `ss_cold_rc_low` | low | low | +1.78 | +1.97 |
| `ff_hot` | low | low | +0.34 | -0.03 |
| `ss_hot` | low | low | +1.03 | +1.22 |
| `ff_hot_lv` | low | low | +0.53 | +0.53 |
| `ff_hot_lv_rc_high` | high | high | -0.34 | -0.34 |

## 2. Cause

The four slow and cold cases share devices, supply and temperature, so they split the move between the two passive corners. The MIM corner alone moves both thresholds by +0.63 dB, the poly corner alone by +0.56 and +0.62 dB, and together they give +1.25 and +1.31 dB.

Each term was then traced with plain ngspice runs of the same netlists under the kit's compatibility mode (the note "Plain ngspice runs without the kit's compatibility mode"). They estimate each threshold as 10 log10 of the replica's drop over the main path's drop at the nominal level and agree with the bench within 0.1 dB for this cell.

| Term | Corner | Mechanism | Share |
|---|---|---|---|
| Coupling ratio | MIM | 20 fF of MIM against about 5 fF of gate and switch, so the ratio follows the MIM corner | +0.8 dB of the MIM move, found by holding the coupling at its high value |
| Remaining MIM | MIM | not traced, outside the coupling and the averaging capacitor | -0.2 dB of the MIM move |
| Averaging | MIM | 60 fF against the 1.2 GHz ripple | none, holding the capacitor moves nothing |
| Squarer operating point | poly and devices | the weak-inversion squarer's gain follows its bias current, and the main path's 0.5 um tail has 0.12 V (`ss_cold`) to 0.16 V (`tt`) less across it than a replica's, so channel-length modulation moves the small load current of the main path against the replicas' | +0.5 dB of the poly move, and +0.4 dB at `ss_hot` against `tt` |
| Gain ratio | poly and devices | the short main pair against the degenerated replica pair | the rest, about 0.1 dB of the poly move |

The squarer term was read from the operating point in the zero phase, with the replica gates on the centre tap, as 10 log10 of the replica squarer's current over the main one's. It was 0.70 dB at `tt`, 1.07 at `ss_cold`, 1.12 at `ss_hot`, 0.60 at `ff_hot` and 1.58 at `ss_cold_rc_low`, and the taps set at `tt` absorbed only the first.

## 3. Fix

Each term is corrected in the detector where it arises.

| Part | Before | After |
|---|---|---|
| Tails of every path and the sink reference | 0.5 um long (50, 2 x 25 and 5 um) | 1 um long (100, 2 x 50 and 10 um) |
| Centre tap | 0.27 V | 0.13 V |
| Main coupling | 20 fF MIM | nine 2.2 um MIM units over a two-unit MIM shunt, ratio near 0.75 with the gate |
| Coupling bias | 87 kohm | 16 kohm, 2.7 ns at `ss_cold` |
| Zero switch | 2/0.15 um | 4/0.15 um, 170 to 270 ohm against 2.8 kohm of coupling at 600 MHz |
| Squarer loads | 20 kohm | 24 kohm |
| Taps, high and low | 199 and 117 mV, set at `tt` | 188 and 109 mV, set to the middle of the spread |

With 1 um tails the squarer currents of the main and replica paths differ by 0.11 to 0.24 dB over the corners, against 0.60 to 1.58 dB before. The MIM units of coupling and shunt follow the same corner, so the ratio moves only through the gate and switch capacitance.

## 4. Attempts

Every figure in this section comes from `signoff sim crossings/crossings.toml BENCH --samples 0` with one or two cores on 2026-12-23, unless stated otherwise.

### 4.1 First attempt

The first attempt made the tail, centre-tap and coupling changes, with a 16 kohm bias, an 8/0.15 um zero switch and the old 20 kohm squarer loads. `detector_swing` at `ff_hot` gave 28.54 mV against the 30 mV row (run folder `build/sw1a`), because the 1 um tails lowered the squarer current there from 21 to 15 uA and the shunt took some signal from the pair. Its threshold figures came from plain runs that lacked the kit's compatibility mode and are not used.

### 4.2 Second attempt

The second attempt raised the squarer loads to 24 kohm, which raised `swing_gate_mv` at `ff_hot` to 32.77 mV (run folder `build/sw2`). The thresholds and swing benches were corrected at the same time. They had taken the pin level per source volt from an AC run at the operating point, which is the zero phase, when the detector's input is shorted behind the coupling. With 96 fF of coupling that load set the thresholds about 0.2 dB low at `tt`. The benches now read the pin level from a transient over the last two periods before the decision, which also follows the tone frequency at the band edges.

The table below gives the thresholds of the second attempt (run folder `build/a2full`).

| Case | High (dB) | Low (dB) |
|---|---|---|
| `tt` | +0.72 | +0.47 |
| `ss_cold` | +0.84 | +0.72 |
| `ff_hot` | +0.22 | +0.22 |
| `ss_hot` | +1.09 | +1.47 |
| `ss_cold_rc_low` | +1.34 | +1.41 |
| `ff_hot_lv` | +0.47 | +0.59 |
| `ff_hot_lv_rc_high` | +0.16 | +0.34 |

The spread had fallen from 2.1 to 1.2 dB (high) and from 2.3 to 1.25 dB (low), but the taps set for the old cell left the middle 0.75 and 0.85 dB high.

### 4.3 Third attempt

The third attempt narrowed the zero switch to 4/0.15 um, which still meets a tenth of the coupling's impedance and takes junction capacitance off the gate, and moved both taps to the middle of the spread of the second attempt. The tables in section 5 give its figures. This cell was not adopted (section 6).

## 5. Result

The table below gives the nominal errors at 600 MHz (run folder `build/a3full`).

| Case | High (dB) | Low (dB) |
|---|---|---|
| `tt` | -0.16 | -0.41 |
| `ss_cold` | +0.16 | -0.03 |
| `ff_hot` | -0.34 | -0.66 |
| `ss_hot` | +0.41 | +0.59 |
| `ss_cold_rc_low` | +0.59 | +0.53 |
| `ff_hot_lv` | -0.16 | -0.22 |
| `ff_hot_lv_rc_high` | -0.41 | -0.41 |

The high threshold is within +-0.5 dB at the four locked corners and misses at `ss_cold_rc_low` by 0.09 dB. The low threshold misses at `ff_hot` and `ss_hot`, because its spread over the locked corners (1.25 dB) is wider than the 1 dB that the target allows. The low threshold sits 0.25 and 0.32 dB below the high one at `tt` and `ff_hot` and 0.18 dB above it at `ss_hot`.

The band edges, from `make thresholds_band` (run folder `build/thresholds_band`), are given below.

| Case | 470 MHz, high / low (dB) | 862 MHz, high / low (dB) |
|---|---|---|
| `tt` | -0.41 / -0.59 | +0.53 / +0.28 |
| `ss_hot` | +0.28 / +0.47 | +1.03 / +1.22 |

The main path rolls off by 0.6 to 0.7 dB from 600 to 862 MHz at `tt` and `ss_hot`, so `ss_hot` at 862 MHz is outside +-1.0 dB.

The detector loads were checked as listed below (run folders `build/a3swing` and `build/a3gain`).

| Case | swing_gate_mv | cm_step_err75_db | gain_min_db |
|---|---|---|---|
| `tt` | 61.07 | -0.007 | |
| `ss_cold` | 80.91 | -0.011 | |
| `ff_hot` | no figure | no figure | 7.90 |
| `ss_hot` | 38.75 | -0.003 | 7.97 |
| `ss_cold_rc_low` | 62.26 | -0.003 | |
| `ff_hot_lv` | 28.60 | -0.006 | |
| `ff_hot_lv_rc_high` | 39.18 | -0.026 | |

The larger coupling lowers the maximum-code gain in `gain_band` by 0.16 dB at `ff_hot` and `ss_hot`, from 8.06 and 8.13 dB with the former cell (run folder `build/basegain`). At `ff_hot` the swing run read 34.5 mV at the low level, and then stopped with a time step too small at the first decision after the common-mode step (150 ns), where the inputs of the low comparator lay 0.4 mV apart. The row therefore has no figure there. At the crossing `ff_hot_lv` the swing is under 30 mV.

The changes also cut the spread under mismatch, most likely through the tails, which have four times their former gate area and which the note "Auto-zeroed detector thresholds under mismatch" found to be the largest group left. No group was made quiet to confirm it. The table below gives the threshold rows with 30 samples (`signoff sim signoff/rfvga.toml thresholds --samples 30 -j 2`, run folders `build/a3mc` and `build/a3mc_ff`). `ss_cold` and `ss_hot` were not run.

| Corner | high_err_db, mean -+3 sigma | low_err_db, mean -+3 sigma | window_db, mean - 3 sigma | Former cell, high / low / window |
|---|---|---|---|---|
| `tt` | -1.23/+1.33 | -2.20/+1.72 | 2.94 | -1.65/+1.94, -2.37/+2.81, 2.24 |
| `ff_hot` | -2.34/+1.15 | -3.32/+2.47 | 1.77 | -2.07/+2.23, -3.39/+4.01, 0.99 |

All three rows are met at `tt`. At `ff_hot` the low threshold and the window still miss, with the nominal low threshold 0.66 dB below its target there.

## 6. Outcome

The centred cell was not adopted, and the detector stays as it was before these attempts. Its swing run at `ff_hot` stops without a figure, so the met rows `detector_gate_swing` and `detector_cm_step` would fail there, and its swing at the crossing `ff_hot_lv` is under 30 mV. The nominal rows `th_high_nominal` and `th_low_nominal` therefore stand on the pending list with the figures of the present cell, +0.03, +0.59, +0.34 and +1.03 dB (high) and -0.03, +0.66, -0.03 and +1.22 dB (low) at `tt`, `ss_cold`, `ff_hot` and `ss_hot` (`signoff sim signoff/rfvga.toml thresholds --samples 0 -j 4`, 2026-12-23, on the corrected bench).

The spread that remains in the centred cell lies mostly between `ff_hot` and `ss_hot`, which share their passives. From plain runs of the same kind, the main path's gain from the pins to the squarer gates over the replica's is 1.39 at `tt`, 1.35 at `ff_hot` and 1.29 at `ss_hot`, so `ss_hot` sits high because the short main pair loses 0.6 dB against the degenerated replica pair there. The term that sets `ff_hot` low was not traced. The centred cell's sizing is kept in section 3 for a later attempt, which must first keep the swing run at `ff_hot` from stopping, as in the note "Swing bench stopped at ff_hot".
