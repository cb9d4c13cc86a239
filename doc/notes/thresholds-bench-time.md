# Run time of the thresholds bench

## Problem

CI runs `thresholds` 124 times (30 mismatch samples at four corners and the nominal runs). Each run took about 43 to 47 s of one core: one transient for the pin level and two bisections of seven halvings, each halving a 56 ns transient from the operating point after a reset of the circuit.

## Change

Every reading is still a comparator decision, now always taken at the edge of a 0.125 dB step of the 8 dB bracket. The figure is the middle of the step in which the decision changes, which is the bracket that six halvings leave. Because the decision at a given level is the same as before, each figure lies exactly 1/32 dB from the seven-halving figure, and the window figure within 1/16 dB.

The order of the runs is chosen from the difference of the preamp gates 0.1 ns before the decision, which is nearly linear in power near the threshold. The first run is at 0 dB and the second 0.5 dB towards the change. Each later run is placed at the step edge nearest the zero of that difference, interpolated in power between the two ends of the remaining range, or extrapolated from the last two runs while one end is still the bracket edge. When two runs have not halved the range, the next run halves it. A misleading preamp reading therefore costs runs and never moves a figure.

Each transient stops 2 ns after the decision, because the flags settle within 0.6 ns of the falling clock edge at ss_cold. The tone is set by altering the two sources, so no run needs a reset. A threshold outside the bracket still prints the bracket edge, as does one within 0.125 dB of the edge (0.0625 dB before), and a transient that stops early still leaves the figures unprinted.

## Check

The table below compares the two benches on the same netlist and seeds (`signoff sim signoff/rfvga.toml thresholds --corner tt,ss_hot --samples 4 -j 2`, 2026-12-23, detector with the 7 x 7 um degeneration capacitor). Each cell gives high_err_db / low_err_db / window_db.

| Run | Seven halvings | Step search |
|---|---|---|
| tt nominal | -0.156 / -0.469 / 5.119 | -0.188 / -0.438 / 5.057 |
| tt sample 1 | -0.094 / -0.219 / 4.932 | -0.063 / -0.188 / 4.932 |
| tt sample 2 | -0.594 / -0.531 / 4.744 | -0.563 / -0.563 / 4.807 |
| tt sample 3 | -0.531 / -0.719 / 4.994 | -0.563 / -0.688 / 4.932 |
| tt sample 4 | -0.031 / -0.031 / 4.807 | -0.063 / -0.063 / 4.807 |
| ss_hot nominal | +0.344 / +0.219 / 4.932 | +0.313 / +0.188 / 4.932 |
| ss_hot sample 1 | +0.344 / +0.406 / 4.744 | +0.313 / +0.438 / 4.682 |
| ss_hot sample 2 | -0.031 / +0.281 / 4.494 | -0.063 / +0.313 / 4.432 |
| ss_hot sample 3 | -0.031 / -0.219 / 4.994 | -0.063 / -0.188 / 4.932 |
| ss_hot sample 4 | +0.406 / +0.156 / 5.057 | +0.438 / +0.188 / 5.057 |

The searches took 6 to 9 transients for both thresholds, against 14. The ten runs took 434 s of processor time with the seven halvings and 264 s with the step search, 43.4 and 26.4 s a sample.
