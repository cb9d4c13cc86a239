# Two carriers held under the window by the run of raise decisions

## Failure

Two equal carriers at 600 and 605 MHz that fall 30 dB from above the window were left under it. In `agc_two_carrier_step` at tt (`signoff sim`, 2026-12-24, extracted core, code-31 gain 10.04 dB) the loop settled from reset at +12.56 dBm in all at the pins at code 13, and after the fall to -17.44 dBm it rose to code 30 within 30 clocks and stopped there. The mean output over clocks 41 to 60 was -9.30 dBm, 0.5 dB under the low threshold, with the beat's peaks on falling edges of `clk` and on rising edges alike, against the -8.8 to -4.0 dBm of the new row `agc_two_carrier_fall_level`. `logic_bench` ended the same falls at -10.60 dBm at code 29 and at -9.00 dBm at code 30.

## Cause

A raise needed 12 raise decisions in a row, and a hold ended the run. Once the mean output lies within about 3 dB under the low threshold, the beat's peaks read inside the window. At code 30 the comparators decided det_lo on two clocks of every four and neither flag on the other two, in both cases, so every run ended at its second decision. The benches did not show it: `agc_two_carrier_step` stepped the carriers up only, `logic_bench` never let them fall under the window, and `agc_step` and the other loop rows use one tone.

## Fix

A raise decision raises the code when no lower decision is among the last 12 and, counting itself, at least 9 of them are raise decisions (`RAISE_COUNT`), or at least 6 (`RISE_COUNT`) in the 12 decisions after a raise, while a rise is in progress. The decision right after a raise raises again only when it completes a run of 12. A beat of two carriers inside the window gives at most two raise decisions, and so at most 6 in 12, at any phase, and under the window three or four, except at phases where the two highest samples of a beat still read inside the window. There, up to about 2.3 dB under the low threshold, the flags equal those of carriers inside the window. The two cannot be told apart, so a settled loop leaves the code there. A fall comes with a run of raise decisions, though, and the rise it starts goes on at two raise decisions a beat until a peak reads over the high threshold. With the nominal window that happens only from 1.8 dB over the low threshold. Four bits count the decisions since the last raise; the logic now holds 60 flip-flops.

Four forms were compared in a behavioural Python model of the loop, not kept in the project, with the nominal window and 1.6 dB steps. It took the 5 MHz beat at eight phases and three kinds of case. Falls went to 33 levels whose code-31 output lies 0 to 8 dB over -7.4 dBm. Rises went from the window centre at code 31 to 31 levels over the high threshold. In-window carriers sat at 7 codes and 10 positions after a tone had settled the loop there. The figures below are cases outside the window after 40 clocks, or changing code in clocks 41 to 60, of 264 falls, 248 rises and 560 in-window cases.

- A lead of 6 raise decisions over lower ones, keeping the history across moves, ended 38 falls and 20 rises outside the window. It moved the code in 292 in-window cases and left 34 of them outside.
- 6 raise decisions with no lower one ended 18 falls and 17 rises outside. At phases with two raise decisions a beat it raised twice in a row, overshot the window, and cycled down and up.
- The same with the decision right after a raise held off ended no fall outside. It raised carriers in the lower part of the window at phases with two raise decisions a beat, and 32 rises changed code late, after the descent. In Icarus it failed the logic bench's case of two carriers 0.09 dB over the low threshold, which it moved up two codes.
- The adopted form ended no fall and no rise outside the window and changed no code in clocks 41 to 60. It lowered the code in 112 in-window cases, all while the history still held the tone's holds, as the run of 12 did, and raised it in none.

The model's other runs, for the adopted form against the run of 12, are these:

- With 25 ns of detector averaging, no fall or rise ended outside the window either.
- At 2.5 and 8 MHz beats no fall ended outside the window, against 238 and 132, but 37 and 35 still changed code in clocks 41 to 60, against 22 and 0.
- At 10 MHz 19 falls ended outside, against 126.
- With a window narrowed to 2.4 dB and steps of 2.4 and 0.8 dB in turn, 71 falls and 102 rises still ended outside, against 235 and 135.

A scratch copy of `logic_bench`, not kept, swept two carriers 0 to 8 dB under the low threshold in 0.8 dB steps at eight phases, after a tone had settled the loop at the window centre. After 40 clocks 9 of the 88 cases were still under the window, all within 1.6 dB of it, at phases that give two raise decisions a beat. None of them changed code in the next 20 clocks. The run of 12 left 52 under, down to 2.4 dB.

Raising from rest is easier, so the loop follows a noise-like envelope more often. On the logic bench's envelope, 7.6 MHz wide and 30 dB over the window, it went over codes 19 to 27 with 158 changes in 2000 clocks and a mean output of -5.82 dBm. The run of 12 in the same bench gave codes 19 to 26, 76 changes and -7.18 dBm. Requiring 12 from rest and 6 in a rise gave 100 changes in a scratch copy. In the sweep above it left 23 of the 88 cases under the window, down to 2.4 dB, because from rest it raises only on a run of 12.

## Runs

The runs below were made on 2026-12-24.

| Run | Figure |
|---|---|
| `signoff sim` at tt, `agc_two_carrier_step`, the four cases | falls: -7.44 dBm at code 31 with the beat's peaks on falling and on rising edges, last change 29 and 32 clocks after the fall, none in clocks 41 to 60; step from -32 dBm and rise from the window centre: -6.82 and -7.42 dBm, none in clocks 41 to 60, as before |
| `signoff sim` at tt, `agc_step` | settled 24 clocks after the rising step and 30 after the falling one (32 with the run of 12), no code change after |
| `make logic_bench` | 67 checks, 0 failed; falls at -7.40 dBm at code 31 with the beat's peaks on falling and on rising edges |
| `.ci/run` at 406d64b on a clean clone with an empty HOME | `SIGNOFF PASS` for the macro (38 of 38 spec items, faults 3 of 3) and the core; the falls at -7.44 dBm with no change in clocks 41 to 60; `agc_step` settled in 30, 30, 30 and 27 clocks at tt, ss_cold, ff_hot and ss_hot (32, 32, 32 and 29 with the run of 12) and in 24, 24, 24 and 21 after the rising step, no change after; setup slack 0.631 ns, hold slack 0.187 ns; 4389 s on 8 cores |
| `tests/agc_ctrl_tb.sv` | 17956 checks, 0 failed |
| `flow/logic_flow.sh` | 0 violations, setup slack 0.631 ns, hold slack 0.187 ns, 60 flip-flops, 4,409 um2 |
