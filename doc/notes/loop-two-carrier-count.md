# Two carriers held above the window by the run of equal decisions

## Failure

With two equal carriers at 600 and 605 MHz the closed loop never lowered the gain. In `agc_two_carrier_step` at tt (`signoff sim`, 2026-12-23) the code stayed at 31 after a step from -32 to -2 dBm in all at the pins, with a mean output of +6.21 dBm over clocks 41 to 60, and after a rise from the window centre to 5.2 dB over the high threshold, with +0.85 dBm. The row `agc_two_carrier_level` (-8.8 to -4.0 dBm) missed in both cases. The logic's own testbench required, and saw, no code change with `det_hi` on three decisions of every four.

## Cause

A move needed 12 equal decisions in a row, and any hold or opposite decision ended the run. Each decision reads the short-term envelope power, and the two carriers beat every 200 ns, four clocks. On transistors the comparators decided h h h o in every beat, because the beat's null reads inside the window, so every lowering run ended at its fourth decision. The run kept such an envelope from moving the code inside the window, as intended, but it also held it there from the window up to at least 10 dB above it. `agc_two_carrier` placed the carriers at the window centre only, and every other loop row used one tone.

## Fix

The logic keeps the decisions of the last 12 clocks, and a lower decision lowers the code when the lower decisions among them lead the raise decisions by at least 4. Holds count for neither side. Raising keeps the run of 12. For two carriers with their mean inside the window a beat gives a lead of at most one, three in 12, at any phase of the beat against the clock, and from 3.3 dB over the high threshold it gives at least two, so the code is lowered at any phase. A lead of 3 would lower carriers between the window centre and the high threshold at some phases, and in the behavioural model below a lead of 5 or 6 stopped some descents above the window.

Three other forms were compared first in a behavioural Python model of the loop, which is not kept in the project, over beat phases, beat frequencies from 1 to 10 MHz and detector averaging up to a half period. Requiring the previous decision to be lower as well stopped the descent one code earlier, but left carriers 8 and 10 MHz apart above the window at many phases. Clearing the count at a move, or taking the moving decision out of it, left carriers up to 2.7 dB over the window at a phase that decides h h o o. The adopted form can stop a descent up to two codes below the first code inside the window, because the count still holds the decisions taken at the codes above. That output still lies inside the nominal window, three steps wide, but in the same model a window narrowed by mismatch towards 2.4 dB ended many such descents below the low threshold. Two carriers up to about 3 dB below the low threshold are not raised, because the beat's peaks end every run of raise decisions, so such a descent stays below the window. Neither is fixed here. The raise side was mended later, in the note "Two carriers held under the window by the run of raise decisions".

A steady tone now moves the code at the fourth lower decision instead of the twelfth, so a 30 dB step settles sooner. On the logic bench's noise-like envelope, 7.6 MHz wide and 30 dB over the window, the loop follows the envelope over codes 19 to 25 with 67 changes in 2000 clocks and a mean output of -7.09 dBm, where the run of 12 gave codes 21 to 24, 10 changes and -5.36 dBm. The count thus moves the code more often on such an envelope.

## Runs

`signoff sim` at tt on 2026-12-23 with the count gave the figures below.

| Bench | Figure |
|---|---|
| `agc_two_carrier_step`, 30 dB step | -6.82 dBm at code 22, last change 23 clocks after the step, none in clocks 41 to 60 |
| `agc_two_carrier_step`, rise from the window centre | -7.42 dBm at code 26, last change 15 clocks after the rise, none in clocks 41 to 60 |
| `agc_two_carrier` | no code change |
| `agc_rssi` | no code change in the last 40 clocks |
| `agc_step` | settled 24 clocks after the rising step and 32 after the falling one, no code change after |

The CI run of commit 5fa2dbd (`.ci/run` on a clean clone, 2026-12-24) gave the same two-carrier figures, and `agc_step` settled in 24, 24, 24 and 21 clocks after the rising step and in 32, 32, 32 and 29 after the falling one at tt, ss_cold, ff_hot and ss_hot, with no code change after.
