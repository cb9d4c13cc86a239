# Auto-zeroed detector thresholds under mismatch

## Design

The detector comparison is zeroed in every clock. A phase generator in the detector (`zero_phase`) raises `az` four slow inverter delays after the falling edge of `clk` and drops it at the rising edge. While `az` is high, an NMOS switch shorts the main buffer gates behind the 20 fF coupling and the replica gates are switched from their taps to the centre tap. Each comparator samples its inputs on 80 fF capacitors whose preamp side is reset to 0.72 `vdd`, and a second pair of 100 fF capacitors between the preamp outputs and the StrongARM gates is reset in the same phase, so the preamp offset is stored too. The measure phase is the high half of the clock. In the thresholds bench's circuit the zero phase starts 0.82 ns after the falling edge at tt and 1.19 ns at ss_cold, while the StrongARM has regenerated after 0.17 and 0.23 ns. The detector output's time constant is about 5 ns in the zero phase, with both sampling capacitors on it, and about 2.5 ns in the measure phase, which is under the 3.7 ns planned against ripple. The taps are set from the bench, so the sampled ripple of the coherent 600 MHz tone is calibrated out at tt. The paths keep the first cut's buffer, sinks, diode and weak-inversion squarer, with the changes listed below.

| Part | Adopted sizing |
|---|---|
| Centre tap | 0.27 V, taps of 199 mV (high) and 117 mV (low) across the replica inputs |
| Replica buffer | PMOS pair 40/0.15 um in four fingers, split 25/0.5 um tails, 10 kohm of poly between the sources |
| Sinks, every path | 6/0.5 um on 4.9 kohm of poly, reference diode 2/0.5 um on 18 kohm |
| Preamp | NMOS pair 8/0.5 um (4 um2 each), 40 uA tail, 16 kohm loads, gain 5.7 |
| Comparator coupling | 0.66 to 0.72 of an input step reaches the preamp gate, 0.87 to 0.90 of a preamp step the StrongARM gate |

## Failure

With 30 samples the adopted version meets th_high at tt and ff_hot, and misses th_low and window at every corner. The figures are in the table of the third attempt below. The sampled swing at the low comparator's preamp gate is 64.7, 63.1, 36.1 and 37.9 mV at tt, ss_cold, ff_hot and ss_hot, and the reading 75 ns after a 0.33 V common-mode step is within 0.005 dB at every corner.

## Cause

The zero removes every quiescent term, but the weak-inversion squarer turns any bias difference between the paths into a gain difference, and any DC offset at a replica squarer's gates into a first-order error against the tap. A fast estimator was used to find the dominant devices. For each sample it solves the operating point in the zero phase and in the measure phase and runs a 40 ns transient with the tone at each threshold, and it takes the threshold error as 10 log10 of the replica drop over the main drop. The comparator is left out. Groups were made quiet one at a time in scratch copies by giving their instances a very large `mult`, which in this kit scales only the mismatch term.

The table below gives the estimator's sigma at tt over 12 samples, for the first and the adopted sink.

| Case | First sink, high / low (dB) | Degenerated sink, high / low (dB) |
|---|---|---|
| All devices mismatched | 0.76 / 1.65 | 0.55 / 0.46 |
| Replica sinks quiet | 0.49 / 0.76 | 0.54 / 0.42 |
| Squarers quiet | 0.66 / 1.39 | 0.43 / 0.49 |
| Replica pairs quiet | 0.72 / 1.57 | 0.56 / 0.46 |
| Replica tails and degeneration quiet | | 0.36 / 0.28 |

With the sinks degenerated, the replica tails are the largest group left. Stacking two devices in each tail (four times the area, widths set to keep the load current) left the estimator at 0.46 and 0.79 dB over 20 samples against 0.51 and 0.76 dB, so the remainder is spread over several groups and the squarer's bias sensitivity.

## First attempt

The first attempt added the zero phase, the sampling and offset-store capacitors and the degenerated replica buffers to the first cut's paths, with the centre tap at 0.355 V. Thirty samples at tt gave -1.78/+3.00 dB (high) and -2.10/+4.59 dB (low) as mean -+3 sigma, with nominal errors of +0.78 and +0.72 dB. The main path lost a quarter of its gain at ss_cold, because its tail was at the edge of saturation (0.136 V against 0.136 V) and the squarers were 50 mV below threshold. The centre tap was then lowered to 0.27 V and the taps were set from the thresholds bench at tt.

The table below gives that version's figures with 30 samples, as mean -+3 sigma, and the nominal errors.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Nominal high / low |
|---|---|---|---|---|
| tt | -2.85/+2.26 | -3.16/+4.17 | -0.51 | -0.03 / -0.03 |
| ss_cold | -4.17/+4.27 | -3.54/+5.76 | -2.44 | +0.53 / +0.72 |
| ff_hot | -4.64/+3.43 | -3.64/+4.63 | -1.57 | -0.16 / -0.16 |
| ss_hot | not run | not run | not run | +0.97 / +1.22 |

## Second attempt

The second attempt replaced the paths. NMOS buffers at a 1.03 V centre tap fed tailed strong-inversion squarers (a pair and a reference device of equal total width, 0.24 to 0.44 V of overdrive over the corners), whose reference current was mirrored back against the pair into a 20 kohm Thevenin output at 0.7 `vdd`. The replica buffers were 20/1 um NMOS pairs degenerated to ground without tails, and the zero switches were PMOS because no NMOS switch conducts near 1 V at ss_cold (see the note on reset switches). The squarer's bias no longer set its gain, but the variant failed on swing and tracking, so it was not run on the benches.

- The coupling ratio of the 20 fF capacitors was 0.47 to 0.55 against the pair, switch and bias resistor, and the main path's gain from the pins to the squarer was 1.5 to 1.9.
- The L = 0.15 um PMOS mirror had 86 uS of output conductance, which halved the output resistance. A longer mirror does not fit, because the pfet_01v8 threshold rises from 0.89 V to 1.05 V at ss_cold.
- The main output fell by 20.8, 42.3, 9.1 and 15.0 mV at the low threshold at tt, ss_cold, ff_hot and ss_hot, which is under the 30 mV swing rule at three corners.
- Taps set at tt would have moved the low threshold by -1.7 dB at ss_cold, +0.5 dB at ff_hot and -0.4 dB at ss_hot, because the main squarer (1.5/0.5 um) and the larger replica squarer (6/2 um) do not track.

## Third attempt

The third attempt kept the adopted paths and tried to take the sink mismatch out of the replicas while keeping their load current equal to the main path's, which the weak-inversion squarer needs to within about 1 %. The table below gives the zero-phase output of the low replica against the main path's.

| Replica sink | tt, replica / main (V) | ff_hot, replica / main (V) |
|---|---|---|
| Poly shunts to ground | 0.95 / 1.26 | 0.25 / 0.81 |
| One 12/0.5 um sink behind two 10 kohm resistors | 1.00 / 1.26 | 0.36 / 0.81 |
| 24/2 um sinks on their own 8/2 um reference | 0.57 / 1.26 | 0.31 / 0.81 |

The long sinks ran at 3.0 times their reference while the 0.5 um sinks of the main path ran at 3.5 times, from channel-length modulation, and the shunts and the shared sink moved the load current with the corner. None was adopted. Degenerating every sink and the reference instead keeps the ratio and the load current of the first cut (zero-phase outputs of 1.26 and 1.15 V at tt against 1.26 and 1.16 V before) and cuts the sink term by about three. That version is the adopted one.

The table below gives the adopted version's figures with 30 samples, as mean -+3 sigma, and the nominal errors.

| Corner | high_err_db | low_err_db | window_db, mean - 3 sigma | Nominal high / low |
|---|---|---|---|---|
| tt | -2.00/+1.95 | -2.42/+2.64 | 2.10 | +0.03 / +0.03 |
| ss_cold | -2.00/+2.70 | -2.87/+3.72 | 1.80 | +0.59 / +0.66 |
| ff_hot | -2.38/+2.39 | -2.45/+3.15 | 1.66 | +0.41 / +0.03 |
| ss_hot | -1.13/+2.83 | -1.90/+3.95 | 1.71 | +1.03 / +1.22 |

The sigma of the low threshold is 0.84 to 1.10 dB over the corners, against the 0.39 dB of the budget, and the taps set at tt leave a nominal error of up to +1.2 dB at ss_hot, where the main path's gain falls further than the replicas'.

## Next step

The replica tails are the next term. They cannot grow at 0.5 um without drawing more current, and a tail of another length or a degenerated tail moves the replica's load current away from the main path's. A path whose squarer gain does not follow its bias, as in the second attempt, removes the need for that match, but it needs more gain ahead of the squarer than a 20 fF coupling gives at 600 MHz, or a follower per path.
