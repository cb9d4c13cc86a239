# Logic clock from the zero phase

## 1. Design

With the swapped paths both halves of a decision must see one gain code, so the code changes at the start of the zero phase. `agc_ctrl` therefore runs on `clk_logic`, a macro pin driven by the cell `logic_clock` in the detector. It takes `az` from the zero-phase generator through four inverters of long channel (1/1.2 um PMOS, 0.5/1.2 um NMOS) and two pin drivers (2/1 um and 6/3 um), so it rises a chain delay after the falling edge of `clk` and falls the same delay after the rising edge. The chain slows with the process as the logic does, which is why each library of the flow is timed against the edge at its own process.

The flags are read at the logic edge after their decision. What the constraints assume is therefore how far that edge leads the flags, the edge less the flags' settling, both taken from the falling edge of `clk` at half the logic supply at the logic's pins. The table below gives the figures of `flow/constraint.sdc`.

| Figure | ss process (slow library) | ff process (fast library) |
|---|---|---|
| Earliest edge (ns) | 4.0 | 2.0 |
| Latest flag settling (ns) | 0.6 | 0.3 |
| Lead (ns) | 3.4 | 1.7 |

Every other process lies between the two libraries and is held to the fast library's lead. The latest edge, 6.0 ns, sets the flags' minimum input delay, so the flow puts no hold padding on them (project note "Hold padding on the detector flags"). The rows `logic_clock_lead` and `logic_clock_late` hold the macro to these figures through `scripts/logic_clock.py`, which reads them from the constraints.

The flow's own session holds both libraries under one constraint and takes the slow process's lead. Its worst setup slack is then the slow library's, which `scripts/flow_figures.py` requires to agree with the sessions of one library each. The fast library must keep more slack than the slow one for that, which it does by about 0.19 ns, because the kit's cells slow by about 2.8 times from the fast to the slow library and the chain by about 2.1 times.

## 2. Figures

The table below gives the `logic_clock` bench, from `signoff sim signoff/rfvga.toml logic_clock --corner C` and, for the crossings ff_cold (ff, 1.98 V, -40 C) and ff_hot_lv, `signoff sim crossings/crossings.toml logic_clock --corner C --samples 0`, on 2026-12-23. The flags are timed on a tone about 7 dB above the high threshold, switched on and off at falling edges.

| Corner | Zero phase starts (ns) | clk_logic rises (ns) | Flags settled (ns) | Lead (ns) | Lead margin (ns) |
|---|---|---|---|---|---|
| tt | 0.82 | 3.41 | 0.24 | 3.17 | 1.47 |
| ss_cold | 1.20 | 4.71 | 0.36 | 4.35 | 0.95 |
| ff_hot | 0.65 | 2.81 | 0.19 | 2.62 | 0.92 |
| ss_hot | 1.20 | 5.04 | 0.36 | 4.68 | 1.28 |
| ff_cold | 0.57 | 2.26 | 0.17 | 2.09 | 0.39 |
| ff_hot_lv | 0.91 | 4.03 | 0.26 | 3.77 | 2.07 |

The stock flow (`signoff sim signoff/rfvga.toml logic_flow`, 2026-12-23) ends with no violation, 0.564 ns of setup slack at the slow library and 0.749 ns at the fast one, and 0.233 ns of hold slack. The flags' path takes 3.07 ns and 1.08 ns. `SETUP_SLACK_MARGIN` is 0.5 ns. The outputs must reach the switch buffers within 3 ns of the logic edge and do so in 2.39 ns at the slow library.

## 3. Loop

The table below gives the cosimulated loop on the logic clock, from `signoff sim signoff/rfvga.toml BENCH --corner C` on 2026-12-23 with two decks side by side. In the traces the code changes 4.05 ns after the falling edge at tt and 5.44 ns at ss_cold.

| Bench | Corner | Figure | Run time |
|---|---|---|---|
| agc_step | tt | settle_cycles 29, code_changes_after_settle 0 | 8 min 38 s |
| agc_step | ss_cold | settle_cycles 32, code_changes_after_settle 0 | 9 min 11 s |
| agc_rssi | tt | code_changes_rssi 0 | 4 min 15 s |
| agc_two_carrier | tt | code_changes_two_carrier 0 | 3 min 24 s |

The logic bench clocks the nominal loop 3.4 ns and the narrow-window loop 6.0 ns after the falling edge of `clk`, and checks that every code change other than a reset falls after a falling edge and before the next rising one. A logic on the rising edge of `clk` fails that check, and one on the falling edge itself reads the flags of the decision before, as the design review found (R29).
