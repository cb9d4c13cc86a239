# Detector paths that swap roles

## 1. Design

This section describes the paths as the first three attempts built them, and section 8 gives the parts that the fourth, adopted attempt changed.

Two identical RF paths, A and B, each hold a coupling, a degenerated buffer and two squarers, one for each threshold. In the zero phase the squarers of path A hold their taps and those of path B read the tone, and in the measure phase the roles are reversed. Each comparator takes the A and B squarers of its threshold and decides on the change of their difference between the two phases, so a gain difference between the two squarers cancels and the threshold is set by the tap against the path's gain.

The squarer gates sit 0.45 V under `vdd` in both roles. The buffer is an NMOS pair with split tails, poly degeneration between them and poly loads to `vdd`, and its tail current follows `vref` over a poly resistor (`vtail`), so the load drop is a poly ratio times `vref`. The tap string hangs from `vdd` with 20 uA from `vtail`, so its centre sits at the buffer output level over supply and corners, and the taps are poly ratios times `vref`. At that level no NMOS switch conducts at ss_cold, so the role switches are PMOS with their wells on the squarer gates. Each squarer is an NMOS pair and two reference devices of the pair's size on one tail, the reference gates on the midpoint of the pair gates. The reference current is mirrored into the output, where the pair current less the reference current flows through a poly load to a divider node. The comparators are unchanged and auto-zeroed, and each comparator input now carries one squarer output, so the third comparator that only loaded the references was removed.

The buffer gates return through the gate resistors to a common-mode node made of an NMOS diode at the buffer pair's density on about 3 kohm of poly, fed from a PMOS copy of `vtail`. It holds the buffer tails near 0.3 V over corners and settles the gate common mode with the coupling after a code change. The swap lines come from a `swap_phase` cell driven by `az` and `azb`, so the paths swap one inverter delay after the comparators stop sampling.

The table below gives the parts common to the three attempts.

| Part | Sizing |
|---|---|
| Coupling | MIM 6.9 x 6.9 um (about 100 fF) a side over a 3 x 3 um shunt (about 20 fF), 54 um of 1 um poly to the common-mode node |
| Common-mode node | PMOS 20/0.5 um from the `vtail` copy, NMOS diode 6.4/0.15 um on 10 um of poly, 10 x 10 um MIM |
| Buffer | NMOS pair 24/0.15 um in four fingers, split tails 70/0.5 um from `vtail` (300 uA each), 2 um of 1 um poly between the tails, loads of 3.4 um of 1 um poly to `vdd` |
| Role switches | PMOS 8/0.15 um, wells on the squarer gates |
| Tap string | from `vdd`, NMOS sink 4/0.5 um from `vtail` (20 uA), 10 x 10 um MIM on every tap |
| Phases | `zero_phase` unchanged, `swap_phase` of two inverters 4/2 um |

The small-signal gain from the pins to a squarer gate at 666 MHz is 0.89 at tt and 0.85 to 0.94 over the corners, and it falls by about 0.7 dB from 470 to 862 MHz, set by the buffer load against the squarer gates and the role switches. A squarer that holds its tap sees 3.7 to 4.0 % of the tone.

## 2. Estimator

The threshold terms were apportioned with a fast estimator before the bench runs. For each sample it runs the bias and the detector, with 16 fF on each squarer output and no comparators, through one zero and one measure half period with the tone at the nominal threshold and 0.25 dB above it. It takes the threshold error from the change of the A - B difference between the two phases, interpolated in power. Groups were made quiet in scratch copies by giving their instances a very large `mult`. The estimator leaves the comparator out, so its sigma falls short of the bench's. It is kept as bench `threshold_estimate`, which is not a sign-off row.

The table below gives the estimator's sigma over 12 samples for the second attempt.

| Case | tt, high / low (dB) | ff_hot, high / low (dB) |
|---|---|---|
| All devices mismatched | 0.34 / 0.52 | 0.38 / 0.60 |
| Squarer pairs and reference devices quiet | 0.27 / 0.35 | 0.32 / 0.41 |
| Every detector device quiet (bias cell only) | 0.35 / 0.39 | 0.41 / 0.42 |
| Detector and the `vtail` chain of the bias quiet | 0.003 / 0.003 | |

With the first attempt's squarers the other detector groups (buffer pairs, buffer tails and loads, role switches, string and common-mode node, squarer tails and mirrors) each left the sigma within the estimator's spread of 12 samples. Two terms remain. The first is the squarer's offset against the tap, as planned. The second was not in the budget: every tap is the `vtail` current times a poly string, so the mismatch of the tail reference in the bias cell (error amplifier, pass and copy devices, set resistor) moves both thresholds by about 0.35 dB sigma. The buffer gain does not follow that current, because the buffer is degenerated, so nothing cancels it.

## 3. First attempt

The first attempt used squarer pairs of 2/1 um, reference devices of two 2/1 um, a 7/0.5 um tail from `vbn`, a PMOS 4/0.15 um mirror, and 150 um of poly (about 40 kohm) with a 5.5 x 5.5 um MIM at each output. The taps were set from the thresholds bench at tt. Thirty samples at tt (`signoff sim signoff/rfvga.toml thresholds --corner tt --samples 30 -j 4`, 2026-12-23) gave the figures below, as mean -+3 sigma.

| Figure | Mean | Sigma | Mean -+3 sigma | Row |
|---|---|---|---|---|
| high_err_db | -0.18 | 0.50 | -1.67/+1.32 | met |
| low_err_db | -0.13 | 0.74 | -2.36/+2.10 | met |
| window_db | 5.22 | 0.69 | 2.70 | met |

With the taps set one step earlier, the nominal errors (high / low) were -0.16/-0.53 dB at tt, -0.91/-0.91 at ss_cold, +0.53/-0.66 at ff_hot and +0.41/+0.78 at ss_hot. With those means and the sigma of tt, th_low cannot hold at ss_cold and ss_hot, so the other corners were not run with mismatch. The squarer signal was also small against the comparator's residue (see the second attempt).

## 4. Second attempt

The second attempt doubled the squarer gain at the same area with 4/0.5 um pairs and reference devices on a 28/0.5 um tail and a 16/0.15 um mirror, and cut the output to 75 um of poly (about 20 kohm) with a 7.8 x 7.8 um MIM to keep the zero-phase time constant near 4 ns. The taps were moved by -0.25 dB (low) and +0.12 dB (high) to centre the nominal errors over the corners. The table below gives the figures of 30 samples at each corner, as mean -+3 sigma, and the nominal errors, from `signoff sim signoff/rfvga.toml thresholds --corner C --samples 30 -j 4` and `--samples 0` on 2026-12-23.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Sigma high / low | Nominal high / low |
|---|---|---|---|---|---|
| tt | -1.59/+1.43 | -2.52/+1.78 | 3.22 | 0.50 / 0.72 | +0.03 / -0.22 |
| ss_cold | -2.67/+0.84 | -2.93/+1.02 | 3.35 | 0.59 / 0.66 | -0.78 / -0.72 |
| ff_hot | -0.97/+2.12 | -3.59/+2.42 | 3.01 | 0.51 / 1.00 | +0.72 / -0.22 |
| ss_hot | -0.96/+1.76 | -1.66/+2.44 | 2.63 | 0.45 / 0.68 | +0.53 / +0.84 |

The window is met at every corner, th_high at three and th_low at ss_hot only. `gain_band` gave 8.65, 8.95, 7.60 and 7.64 dB at tt, ss_cold, ff_hot and ss_hot. The swing bench gave 9.9 mV at the low comparator's preamp gate at tt, against the 30 mV row, and a reading within 0.03 dB at the first decision after the common-mode step. The squarer signal at the low threshold was 14 mV at each output instead of the 56 mV planned, because the short mirror's output resistance sits in parallel with the load and the L = 0.5 um squarer has a smaller square-law coefficient than its bias point suggests. The comparator's residue then weighs four times more than planned, which is the gap between the estimator's 0.52 dB and the bench's 0.72 dB at tt, and between 0.60 and 1.00 dB at ff_hot.

The nominal errors move by about 1.5 dB between ss_cold and ss_hot, which share process and supply. The gain to the squarer gates at 666 MHz differs by under 0.4 dB between those corners, so most of the move is in the squarer and the comparator, and was not apportioned further.

The swing bench stopped with a time step too small at the first rising edge after the common-mode step with the sign-off step of 20 ps, and ran with 10 ps.

## 5. Third attempt

The third attempt raised the squarer signal for the swing row. The squarer pairs and reference devices became 6/0.5 um on a 20/0.5 um tail, the mirror 6/0.15 um, and the output went back to 150 um of poly (about 40 kohm) with a 5.5 x 5.5 um MIM. The divider node rose to about 0.7 `vdd` to keep the pair drains out of triode at ss_cold with the larger drop. The squarer signal at the low threshold is then 41 mV at tt and 24 mV at ff_hot at each output. The taps were first left as in the second attempt. The table below gives the figures of 30 samples at each corner, as mean -+3 sigma, and the nominal errors, from the same commands on 2026-12-23.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Sigma high / low | Nominal high / low |
|---|---|---|---|---|---|
| tt | -1.27/+1.61 | -1.71/+1.58 | 3.92 | 0.48 / 0.55 | +0.28 / +0.09 |
| ss_cold | -2.64/+1.22 | -2.44/+1.02 | 3.64 | 0.64 / 0.58 | -0.53 / -0.53 |
| ff_hot | -0.35/+2.27 | -1.10/+2.20 | 3.95 | 0.44 / 0.55 | +1.09 / +0.72 |
| ss_hot | -0.80/+1.69 | -1.04/+1.75 | 3.65 | 0.42 / 0.47 | +0.53 / +0.59 |

The larger signal cut the low-threshold sigma to 0.47 to 0.58 dB at every corner, and to 0.55 dB at ff_hot from 1.00. Every row is met except th_high at ss_cold, which misses by 0.14 dB. The high taps were then raised by about 0.19 dB, which centres the high threshold between ss_cold and ff_hot, and the four corners were run again.

The table below gives the figures with the moved taps, from the same commands on 2026-12-23.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Sigma high / low | Nominal high / low |
|---|---|---|---|---|---|
| tt | -1.14/+1.78 | -1.73/+1.57 | 4.05 | 0.49 / 0.55 | +0.41 / +0.09 |
| ss_cold | -2.55/+1.40 | -2.44/+0.99 | 3.77 | 0.66 / 0.57 | -0.41 / -0.53 |
| ff_hot | -0.16/+2.40 | -1.10/+2.17 | 4.15 | 0.43 / 0.55 | +1.22 / +0.72 |
| ss_hot | -0.67/+1.85 | -1.03/+1.74 | 3.81 | 0.42 / 0.46 | +0.72 / +0.59 |

The move raised the high threshold by 0.13 dB instead of 0.19 dB, and th_high still misses at ss_cold, now by 0.05 dB. Every other row is met at every corner. A 30-sample run of `thresholds` takes about 5 min 45 s on 4 cores, or about 46 s of one core per sample.

The table below gives the other benches of the third attempt (taps before the move), each with `signoff sim signoff/rfvga.toml BENCH --corner C -j 1` on 2026-12-23.

| Figure | tt | ss_cold | ff_hot | ss_hot | Row |
|---|---|---|---|---|---|
| swing_gate_mv | 34.82 | 62.64 | 18.26 | 24.63 | at least 30, missed at ff_hot and ss_hot |
| cm_step_err75_db | -0.003 | +0.002 | -0.002 | -0.002 | within -+0.3, met |
| cm_step_err_db, first decision after the step | -0.011 | +0.007 | -0.023 | -0.014 | |
| gain_min_db | 8.65 | 8.95 | 7.60 | 7.64 | at least 6, met |
| Nominal high / low at 470 MHz | -0.16 / -0.34 | | | +0.16 / +0.16 | |
| Nominal high / low at 862 MHz | +1.72 / +1.53 | | | +1.97 / +1.97 | |

The macro draws 5.03 mA at tt (row at most 7 mA), against 3.61 mA with the present detector. The detector current was not measured on its own. At 862 MHz the thresholds sit about 1.4 dB over their 600 MHz values, against the 1.0 dB aimed at, because the buffer load against the squarer gates and role switches rolls the path off over the band.

## 6. Result of the third attempt

The swapped paths take out the gain difference between paths that set the floor of the present detector. With the third attempt's squarers the low-threshold sigma is 0.46 to 0.57 dB over the corners, against 0.86 to 1.23 dB for the present detector, and the window keeps more than 3.6 dB at mean - 3 sigma everywhere. With the moved taps th_low and window are met at the four corners and th_high at three, missing by 0.05 dB at ss_cold. The design still misses its budget in three places, so it is not adopted and the present detector stays, with the threshold rows out of reach.

- The sampled swing at the low comparator's preamp gate is 18.3 and 24.6 mV at ff_hot and ss_hot, under the 30 mV row, which the present detector meets.
- The thresholds at 862 MHz sit about 1.4 dB over those at 600 MHz.
- The zero-phase time constant of each squarer output is about 5.8 ns with the sampling capacitor, over the 5 ns aimed at.

The third attempt's netlist and benches stand in the history of the project at commit a45f6bf, and the commit after the note restores the present detector.

## 7. Next step after the third attempt

The squarer output sets both the swing and the comparator's share of the sigma. Its signal at the low threshold is 41 mV at tt but 24 mV at ff_hot, because the short PMOS mirror's output resistance, which falls at the hot corners, sits in parallel with the 40 kohm load. A long PMOS current source in place of the mirror, with the reference drains on `vdd`, would keep the load resistance, at the cost of a quiescent output level that follows the ratio of the two bias rails.

The tail reference term of about 0.35 dB sigma is common to both thresholds and to every part of the tap string. A tap current that does not pass through the tail reference, for example one set by a copy of the buffer's own load drop, would remove it. The roll-off to 862 MHz needs a lower buffer load or less capacitance at the squarer gates, and the squarer area is held by its offset, so the load is the part to move. The nominal move of about 1.5 dB between ss_cold and ff_hot was not apportioned between the squarer and the comparator.

The swapped paths also need the gain logic clocked from the falling edge of `clk`, so that both halves of a decision see one code. A trial of that clock on the present detector, made from the zero-phase generator and brought out as a macro pin, needed about 4.5 ns of delay at tt (3.7 to 6.6 ns over the corners) rather than the 1.5 ns first planned. The flags settle within 0.4 ns, but their path to the registers of `agc_ctrl` takes about 3.1 ns at the slow library corner, and a 2.5 ns lead gave -0.443 ns of setup slack in the stock flow. With the longer delay the flow closed with 0.12 ns of setup slack, and `agc_step` kept 29 to 32 cycles at the four corners. That clock was not adopted with the present detector.

## 8. Fourth attempt

The fourth attempt made the four fixes of the third attempt's misses and was adopted. Each change has a note of its own.

| Part | Third attempt | Fourth attempt | Note |
|---|---|---|---|
| Squarer output source | PMOS mirror 6/0.15 um | low-voltage cascode, mirror 36/0.15 um, cascode 24/0.5 um, cascode gate from a 4/1.5 um diode | "Detector: squarer output source" |
| Averaging MIM | 5.5 x 5.5 um | 3.2 x 3.2 um | same |
| High squarer load | 150 um of poly | 75 um of poly | "Detector: tap current" |
| Tap current | 4/0.5 um copy of the `vtail` diode | `vref` / 4 forced across 17 kohm of poly by an amplifier of its own, one pass device, no mirror | same |
| Buffer | 2 um of poly between the tails | the same with a 7 x 7 um MIM across it, a zero on the load pole | "Detector thresholds over the band" |
| Logic clock | rising edge of `clk` | `clk_logic` from the zero-phase generator | "Logic clock from the zero phase" |

With these parts the sampled swing at the low preamp gate rose to 68 mV or more at every corner, the tap-chain term fell to 0.10 dB sigma in the estimator, and the 862 MHz thresholds came within 0.5 dB of the 600 MHz ones. The nominal spread over the four corners fell to 0.63 dB (high) and 0.88 dB (low), and the note "Detector: nominal spread of the swapped paths" splits it between the path's gain, the squarer and the comparator. The tap amplifier is a feedback amplifier, so it has the row `tap_loop_pm` (bench `tap_loop`, opened at the pass-device gate), with 67.0 to 70.7 degrees of phase margin over the four corners.

The table below gives 30 samples at each corner before the taps were centred, from `signoff sim signoff/rfvga.toml thresholds --corner tt,ss_cold,ff_hot,ss_hot --samples 30 -j 6` on 2026-12-23, as mean -+3 sigma, with the nominal figures of `--samples 0`.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Nominal high / low |
|---|---|---|---|---|
| tt | -0.68/+0.41 | -1.24/+0.61 | 4.02 | -0.06 / -0.31 |
| ss_cold | -0.97/+0.32 | -1.67/+0.24 | 4.17 | -0.19 / -0.69 |
| ff_hot | -0.35/+0.76 | -0.94/+1.02 | 3.96 | +0.31 / +0.06 |
| ss_hot | -0.23/+0.94 | -0.86/+1.27 | 3.83 | +0.44 / +0.19 |

The sigma is 0.18 to 0.22 dB (high) and 0.31 to 0.36 dB (low), against 0.42 to 0.66 and 0.46 to 0.58 dB in the third attempt. The taps were then set to the middle of the extremes of mean -+3 sigma over the four corners. For the high threshold that middle is -0.01 dB and the middle of the nominal spread +0.13 dB, and for the low threshold -0.21 and -0.25 dB, so the two middles nearly agree. The high tap was lowered by 0.06 dB and the low tap raised by 0.22 dB, with the string's centre and bottom kept in place. Without mismatch the thresholds then stood at -0.06 / -0.06, -0.31 / -0.44, +0.19 / +0.31 and +0.44 / +0.44 dB (high / low) at tt, ss_cold, ff_hot and ss_hot, within the -+0.5 dB of the nominal rows (same command, `--samples 0`).

## 9. Result

The fourth attempt is the macro's detector. The table below gives its figures in the CI run of commit 319ca79 (`.ci/run` on a clean clone, 2026-12-23), as mean -+3 sigma of 30 samples and without mismatch, in dB.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Nominal high / low | swing_gate_mv |
|---|---|---|---|---|---|
| tt | -0.81/+0.41 | -1.01/+0.81 | 3.71 | -0.06 / -0.06 | 127.0 |
| ss_cold | -1.07/+0.29 | -1.46/+0.45 | 3.90 | -0.31 / -0.44 | 196.7 |
| ff_hot | -0.44/+0.73 | -0.72/+1.26 | 3.65 | +0.19 / +0.31 | 70.8 |
| ss_hot | -0.27/+0.84 | -0.63/+1.40 | 3.60 | +0.44 / +0.44 | 68.1 |

The threshold rows, the window and the nominal rows are met at the four corners, and so is every other row of the macro. The macro draws 5.08 mA at tt, and the maximum-code gain is at least 7.61 dB over the band at every corner.

