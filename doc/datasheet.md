# gist-rfvga datasheet

RF variable-gain amplifier with closed gain-control loop, 470 to 862 MHz, SKY130

## 1. Description

gist-rfvga is a differential variable-gain amplifier for the zero-IF receiver of a handheld broadcast-TV tuner, placed between the LNA and the quadrature mixer. A 5-bit code sets 32 gains in nominal 1.6 dB steps over 49.6 dB, and the macro's own detector and the AGC logic `agc_ctrl` hold the output inside a 4.8 dB window. A strong adjacent channel therefore cannot saturate the mixer while a weak wanted channel keeps its gain.

A capacitive attenuator feeds four switched, degenerated Gm cells at 0, -12.8, -25.6 and -38.4 dB, and exactly one cell is on. Its current enters a current-splitting cascode array. Each of the seven main devices passes its share to the 360 ohm poly loads or, through its dump mirror, to the supply, and the always-on device Ma0 keeps the smallest share. The main and dump devices of each pair follow the ratio rule, so the load current moves in eight equal steps of 1.6 dB. The power detector has two identical paths, A and B, each an AC coupling, a degenerated buffer and two source-coupled squarers with RC averaging, one for each threshold. In each half period the squarers of one path read the output while those of the other hold a tap of a poly string whose current is forced from `vref`, and the roles swap at every clock edge. Each of the two clocked StrongARM comparators, auto-zeroed in every clock, decides on the change of its A - B squarer difference between the two halves, so a gain difference between its squarers cancels and each threshold is a poly ratio times `vref` over the path's gain. The gain logic runs on `clk_logic`, which the macro makes from its zero-phase generator after the falling edge of `clk`, so the code changes at the start of the zero phase and both halves of a decision see one code. A constant-gm beta-multiplier bias with start-up feeds the detector and comparators, and a reference loop on `vref` sets the currents of the gain path.

```
            +--------+  g0..g3   +----------+  sp,sn   +-------------+  outp,outn
 inp,inn -->| atten  |---------->| 4 x gm   |--------->| split_array |------------+--> mixer
            +--------+           |  cell    |          |  + loads    |            |   (300 fF)
                                 +----------+          +-------------+            |
                    csel[3:0] ------^              fsel[7:1] ---^                 v
                                                                           +-----------+
   vref (1.2 V, 1 kohm) ------------------------------------------------->| detector  |
                                                                           | paths A,B |
                                                                           +-----------+
                                                      ahi, bhi, alo, blo |       | clk_logic
                                                                         v       |
      +-------+  csel, fsel   +----------+  det_hi, det_lo   +-----------------+ |
      | kit   |<--------------| agc_ctrl |<------------------| comparators     | |
      | bufs  |               |  (SV)    |<-- rssi1, rssi2    | (clk)           | |
      +-------+               +----------+<-- rst_n          +-----------------+ |
                                    ^--------------------------------------------+
```

The Gm cells and the splitting array (`vga_core`) are drawn in Magic from the kit's device generators, with common-centroid main and dump devices, mirrored sides and dummies. The other analog blocks are schematics with estimated wire loads. `agc_ctrl` is synthesisable SystemVerilog and is implemented in sky130_fd_sc_hd.

## 2. Pins

The analog macro `rfvga` (`cells/rfvga.spice`) has the pins below. Levels in dBm are 10 log10(Vpk^2 / (2 x 50 ohm x 1 mW)), with Vpk the differential peak at the pins.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | analog | 1.8 V supply (1.62 to 1.98 V) and ground |
| `inp`, `inn` | in | RF | input from a 100 ohm differential source, AC-coupled inside |
| `outp`, `outn` | out | RF | output into an AC-coupled mixer of 300 fF a side, DC level 1.26 to 1.65 V at tt depending on the code |
| `csel0` to `csel3` | in | `vdig` | coarse select, one-hot, bit k enables the Gm cell at -12.8 x (3 - k) dB |
| `fsel1` to `fsel7` | in | `vdig` | fine select, thermometer, bit k steers main device k to the load |
| `clk` | in | `vdig` | 20 MHz comparator clock, decisions at the falling edge |
| `vref` | in | analog | 1.2 V through 1 kohm, reference of the detector's tap current and of the gain path's currents |
| `det_hi` | out | analog | output above the high threshold (-4.0 dBm nominal) |
| `det_lo` | out | analog | output below the low threshold (-8.8 dBm nominal) |
| `clk_logic` | out | analog | loop clock of `agc_ctrl`, rises 2.3 to 5.0 ns after the falling edge of `clk` (3.4 ns at tt) |

The logic `agc_ctrl` (`rtl/agc_ctrl.sv`) is a separate block on `vdig` with the pins below.

| Pin | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | 20 MHz loop clock, the macro's `clk_logic` |
| `rst_n` | in | 1 | asynchronous reset, active low, selects code 31 |
| `det_hi`, `det_lo` | in | 1 | the macro's detector flags |
| `rssi1`, `rssi2` | in | 1 | downstream RSSI flags, high for too much power |
| `code` | out | 5 | gain code, for observation |
| `csel` | out | 4 | coarse select to the macro |
| `fsel` | out | 7 (`[7:1]`) | fine select to the macro |

## 3. Gain control

### 3.1 Gain code

Code c selects the Gm cell c >> 3 and sets c & 7 main devices of the splitting array to the load. Code 31 is the maximum gain and code 0 the minimum. `agc_ctrl` decodes `csel` and `fsel` from the next code and registers them, so the switch drivers never see a decode glitch when several bits change together.

| Code | `csel` | `fsel` | Nominal gain |
|---|---|---|---|
| 31 | 1000 | 1111111 | maximum |
| 24 + j | 1000 | j lowest bits set | maximum - 1.6 x (7 - j) dB |
| 8k + j | bit k set | j lowest bits set | maximum - 12.8 x (3 - k) - 1.6 x (7 - j) dB |
| 0 | 0001 | 0000000 | maximum - 49.6 dB |

### 3.2 Loop operation

The flags are sampled at every rising edge of `clk_logic` and give one decision. Lowering has priority over raising.

| `det_hi` | `rssi1` or `rssi2` | `det_lo` | Decision |
|---|---|---|---|
| 1 | x | x | lower |
| x | 1 | x | lower |
| 0 | 0 | 1 | raise |
| 0 | 0 | 0 | hold |

The logic keeps the decisions of the last 12 clocks. A lower decision lowers the code by one step when, counting itself, the lower decisions among them outnumber the raise decisions by at least 4, and holds count for neither side. A raise decision raises the code by one step when no lower decision is among the 12 and, counting itself, at least 9 of them are raise decisions, or at least 6 while a rise is in progress, in the 12 decisions after a raise. The decision right after a raise raises again only when it completes a run of 12 raise decisions. A steady input above the window therefore lowers the code at the fourth clock and then at every clock, and one below it raises the code at the ninth clock, at the eleventh and then at every clock while the decisions last. The decision of the clock after a change of the coarse part is ignored and not kept, which covers the settling of the detector after the output common-mode step of a coarse change. The code saturates at 0 and 31.

The counts keep the code still for a modulated input inside the window and move it for one outside. Two equal carriers 5 MHz apart beat with a period of four clocks. With their mean output inside the window, the lower decisions of a beat lead the raise decisions by at most one, so the count of 12 stays under 4 whatever the phase of the beat against the clock. With the mean more than 3.3 dB over the high threshold they lead by at least two a beat, and the code is lowered at any phase. Two carriers less than 3.3 dB over the high threshold are not lowered at every phase of the beat. A descent of two carriers can stop up to two codes below the first code inside the window, because the count still holds the decisions taken at the codes above. With the nominal window, three steps wide, the output then still lies inside it. A beat inside the window gives at most two raise decisions, six in 12, under the 9 of a raise, at any phase. Under the window a beat gives three or four and the code is raised, except at phases where the two highest samples of a beat still read inside the window, up to about 2.3 dB under the low threshold: there the flags are those of carriers inside the window, and the loop leaves the code. A rise already in progress goes on at two raise decisions a beat until a peak reads over the high threshold, which with the nominal window happens only from 1.8 dB over the low threshold, so two carriers falling 30 dB from above the window end inside it (section 4). With a window narrowed by mismatch towards the 2.4 dB of the specification, a behavioural model of the loop, not kept in the project, still ended some descents and falls outside the window. The loop follows the envelope of a noise-like (OFDM) channel from code to code, and its mean output over those changes lies inside the window (section 6).

A lowering taken while an RSSI flag is high makes the new code a ceiling, which `det_lo` cannot raise the code above until reset or until 4096 clocks after the last RSSI lowering. An RSSI trip point inside the detector window therefore gives one retry in each timer period and no limit cycle.

### 3.3 Timing

The timing of the loop is given below.

| Parameter | Value |
|---|---|
| Clock | 20 MHz, 50 ns |
| Comparator decision | falling edge of `clk`, held until the next falling edge |
| Flag sampling by `agc_ctrl` | rising edge of `clk_logic`, 2.3 to 5.0 ns after the decision (3.4 ns at tt) |
| Flags settled after the falling edge of `clk` | at most 0.36 ns at the four corners, 0.6 ns timed at the slow library |
| Code, `csel`, `fsel` | registered, change after the rising edge of `clk_logic`, early in the zero phase |
| Detector zero phase | from 0.6 to 1.2 ns after the falling edge of `clk` to the rising edge |
| Decisions kept for the count | 12 |
| Lead of lower over raise decisions for a lowering | 4 |
| Raise decisions among the kept ones for a raise, with no lower decision | 9, or 6 in the 12 decisions after a raise |
| Raise decisions in a row for a raise at the decision right after a raise | 12 |
| Ignored decisions after a coarse change | 1 |
| Ceiling release after the last RSSI lowering | 4096 clocks |
| Settling after a 30 dB input step | at most 40 clocks (section 4) |

## 4. Electrical characteristics

The table gives every row of the specification and the project's own rows at the four corners below, from the CI run named below. The source column says whether a figure comes from the extracted core, the schematic or the real-number model. "Extracted core" means that `vga_core` is simulated from its Magic extraction (capacitance only) and the attenuator, detector, comparators and bias from their schematics with estimated wire loads.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.62 | -40 | high |
| ff_hot | ff | 1.98 | 85 | low |
| ss_hot | ss | 1.62 | 85 | low |

The figures in the table are from the CI run of commit 406d64b (`.ci/run` on a clean clone with an empty HOME, 2026-12-24, 4389 s on 8 cores).

| Parameter | Conditions | Limit | tt | ss_cold | ff_hot | ss_hot | Source |
|---|---|---|---|---|---|---|---|
| Smallest adjacent step (dB) | 600 MHz, 100 ohm source, 300 fF a side | at least 0.8 | 1.32 | 1.29 | 1.37 | 1.43 | extracted core |
| Largest adjacent step (dB) | same | at most 2.4 | 1.86 | 1.86 | 1.85 | 1.82 | extracted core |
| Steps in 20 mismatch samples (dB) | same, tt | 0.8 to 2.4 | 1.25 to 1.90 | | | | extracted core |
| Maximum-code gain (dB) | lowest over 470 to 862 MHz | at least 6 | 8.66 | 8.96 | 7.61 | 7.66 | extracted core |
| Noise figure (dB) | code 31, highest over 470 to 862 MHz, .noise | at most 10 | 6.69 | 6.64 | 6.90 | 7.16 | extracted core |
| IIP3 (dBm) | code 15, tones at 600 and 625 MHz, 50 ohm reference | at least +5 | +32.2 | +30.9 | +34.2 | +31.2 | extracted core |
| IIP3 at code 31 (dBm), stretch | same | at least -8 | +5.9 | +5.1 | +6.9 | +4.7 | extracted core |
| High threshold error (dB) | mean -+3 sigma of 30 samples | +-2.5 | -0.81/+0.41 | -1.07/+0.29 | -0.44/+0.73 | -0.27/+0.84 | extracted core |
| Low threshold error (dB) | same | +-2.5 | -1.01/+0.81 | -1.46/+0.45 | -0.72/+1.26 | -0.63/+1.40 | extracted core |
| Window (dB) | mean - 3 sigma of 30 samples | at least 2.4 | 3.71 | 3.90 | 3.65 | 3.60 | extracted core |
| High threshold error, nominal (dB) | project row, no mismatch | +-0.5 | -0.06 | -0.31 | +0.19 | +0.44 | schematic detector |
| Low threshold error, nominal (dB) | project row, no mismatch | +-0.5 | -0.06 | -0.44 | +0.31 | +0.44 | schematic detector |
| Settling after a 30 dB step (clocks) | 600 MHz, from the level that puts the code-31 output at -7.4 dBm, 1.4 dB above the low threshold, to 30 dB above it, and back; the bench sets both levels at each corner from the code-31 gain it measures there, about -17.5 and +12.5 dBm at the pins at tt | at most 40 | 30 | 30 | 30 | 27 | extracted core and logic |
| Code changes after settling | 16 clocks after each step | 0 | 0 | 0 | 0 | 0 | extracted core and logic |
| Code changes with an RSSI trip inside the window | last 40 clocks | 0 | 0 | | | | extracted core and logic |
| Code changes with two carriers 5 MHz apart | after reset | 0 | 0 | | | | extracted core and logic |
| Mean output with two carriers 5 MHz apart (dBm) | project row, 600 and 605 MHz from code 31, clocks 41 to 60 after a step from -32 to -2 dBm at the pins, and after a rise from the window centre to 5.2 dB over the high threshold | -8.8 to -4.0 | -6.82, -7.42 | | | | extracted core and logic |
| Code changes with two carriers after the step | project row, clocks 41 to 60 of the same two cases | 0 | 0, 0 | | | | extracted core and logic |
| Mean output with two carriers after a fall (dBm) | project row, 600 and 605 MHz settled from reset 30 dB over the level that puts the code-31 output at -7.4 dBm, then that level, clocks 41 to 60 after the fall, beat peaks on falling and on rising edges of `clk` | -8.8 to -4.0 | -7.44, -7.44 | | | | extracted core and logic |
| Code changes with two carriers after the fall | project row, clocks 41 to 60 of the same two cases | 0 | 0, 0 | | | | extracted core and logic |
| Supply current (mA) | code 31, clock running | at most 7 | 5.08 | | | | extracted core |
| Bias settling (us) | after a 1 us and a 100 us supply ramp | at most 5 | 0.17, 0 | 0.54, 0 | 0.01, 0 | 0.12, 0 | schematic |
| Beta-multiplier loop gain peak (dB) | 1 kHz to 10 GHz | at most -2 | -5.29 | -5.48 | -5.12 | -4.90 | schematic |
| Tail reference loop phase margin (deg) | project row | at least 60 | 83.1 | 83.8 | 82.8 | 83.9 | schematic |
| Tap current loop phase margin (deg) | project row | at least 60 | 68.5 | 70.4 | 67.0 | 70.7 | schematic |
| Sampled swing at the low comparator's preamp gate (mV) | project row, low threshold | at least 30 | 127.0 | 196.7 | 70.8 | 68.1 | schematic detector |
| Detector error after a common-mode step (dB) | project row, 75 ns after the step | +-0.3 | +0.002 | +0.005 | +0.001 | -0.001 | schematic detector |
| Logic clock lead margin (ns) | project row, `clk_logic` edge less flag settling, less the flow's timed lead | at least 0 | 1.47 | 0.95 | 0.92 | 1.28 | schematic detector |
| Logic clock late margin (ns) | project row, the flow's latest edge (6.0 ns) less the edge | at least 0 | 2.59 | 1.29 | 3.19 | 0.96 | schematic detector |
| Largest fine-step deviation from 1.6 dB (dB) | core alone, codes 24 to 31 | at most 0.8 | 0.27 | 0.27 | 0.26 | 0.23 | extracted core |
| Model against transistors (dB) | largest over 32 codes at 470, 600 and 862 MHz | at most 0.5 | 0.030 | 0.032 | 0.026 | 0.034 | model and extracted core |
| Smallest step of the model (dB) | project row, 600 MHz | at least 0.8 | 1.32 | 1.29 | 1.37 | 1.43 | model |
| Largest step of the model (dB) | project row, 600 MHz | at most 2.4 | 1.86 | 1.86 | 1.85 | 1.82 | model |
| Failed checks of the logic bench | | 0 | 0 | | | | model and logic |
| Unknown outputs after reset | | 0 | 0 | | | | logic, RTL and gates |
| Flow violations | routing, antenna, slew, capacitance, fanout | 0 | 0 | | | | sky130_fd_sc_hd |
| Worst setup slack (ns) | slow and fast, 5 % derate, against the logic clock edge | at least 0 | 0.631 | | | | sky130_fd_sc_hd |
| Worst hold slack (ns) | slow and fast, 5 % derate | at least 0 | 0.187 | | | | sky130_fd_sc_hd |

The rows of the logic are judged once and stand in the tt column. The macro's sign-off in that run ended `SIGNOFF PASS` with 38 of 38 spec items passed, and so did the core's.

## 5. Real-number model

`model/rfvga_model.sv` gives the macro's differential output for an input level, frequency and code, and the detector flags for an output level. The gain in dB is

    gain(c, f) = coarse[c >> 3] + fine[c & 7] + tilt[c >> 3](f)

where `coarse[k]` is the gain of code 8k + 7 at 600 MHz, `fine[j]` is the gain of code 24 + j less that of code 31 at 600 MHz, and `tilt[k](f)` is a parabola in log frequency through 0 dB at 600 MHz and the measured gains of code 8k + 7 at 470 and 862 MHz against 600 MHz. The output is the input times this gain. At each falling clock edge `det_hi` is set when the output peak exceeds `high_vpk`, and `det_lo` when it lies below `low_vpk`. The model has no compression and no noise.

The 22 parameters come from block runs at each corner inside the command bench `model` (`scripts/model_bench.py`). It simulates the gain of all 32 codes at 470, 600 and 862 MHz on the extracted core and the detector thresholds (`benches/thresholds.sp`, no mismatch), writes the parameters into its run folder, runs the model in Icarus and compares it with the transistors over the 96 points. The model's own steps at 600 MHz are rows of the project, so that a slip in the splitting array moves a figure of the model. The same run writes the long records of the model, gain over the band at every code and the detector transfer, which the plots of section 7 use.

The model's figures at each corner are given below, from the same CI run. The thresholds are those of the block run without mismatch, as differential output peaks and as levels.

| Figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| Largest model error (dB) | 0.030 | 0.032 | 0.026 | 0.034 |
| High threshold (mV, dBm) | 198.6, -4.04 | 192.9, -4.29 | 204.4, -3.79 | 210.3, -3.54 |
| Low threshold (mV, dBm) | 114.2, -8.85 | 109.4, -9.22 | 119.2, -8.47 | 120.9, -8.35 |

The 19 points that set the parameters agree by construction, so the figure is set by the other 77. The error is small because the gain of the macro separates into a coarse, a fine and a frequency part to within a few hundredths of a dB. Under the planted ratio-rule slip (section 9) the largest step of the model rose to 2.60 to 2.67 dB over the four corners in the same CI run.

## 6. Logic

`agc_ctrl` contains 60 flip-flops and no latches. The same `rtl/agc_ctrl.sv` runs in the whole-circuit transients through d_cosim (Verilator), in the Icarus benches and through the stock OpenROAD flow.

`logic_bench` (`model/logic_bench.sv`) closes `agc_ctrl` through the nominal model, and a second copy through a hand-written parameter set with the narrowest window and the most uneven steps that the specification allows. Both copies run on a logic clock delayed from the falling edge of `clk` (3.4 ns for the nominal copy, 6.0 ns for the other), with the model's flags taken at that falling edge, and every code change must fall inside the zero phase. It checks a 30 dB step each way, saturation at codes 0 and 31, both flags high, the RSSI ceiling and its retry on either flag, the counts of lower and of raise decisions, the hold after a coarse change, two carriers beating inside the window, an RSSI trip inside the window and reset in the middle of a move. The nominal copy also takes two carriers 5 MHz apart stepped from -32 to -2 dBm, raised from the window centre to 5.2 dB over the high threshold, and dropped from 30 dB over the level that puts the code-31 output at -7.4 dBm to that level after settling there from reset, each with the beat peaks on falling and on rising edges, and must hold its mean output inside the window after 40 clocks with no code change in the next 20. It then takes a seeded noise-like envelope 7.6 MHz wide (32 tones at random frequencies and phases) 30 dB over the window, and its mean output over 2000 clocks must lie inside the window. `logic_reset` (`tests/logic_reset_tb.sv`) starts the RTL and a Yosys gate-level netlist with every input unknown, with and without a running clock, and counts unknown outputs after reset.

`flow/logic_flow.sh` takes `agc_ctrl` through OpenROAD-flow-scripts on sky130hd at 20 MHz with the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners and a 5 % derate on every delay. The routed block is then timed in OpenSTA at each corner alone. The flags are timed against the `clk_logic` edge at the same process: at the slow library an edge 4.0 ns after the decision and flags settled 0.6 ns after it, at the fast library 2.0 and 0.3 ns, the earliest case that the supply and temperature ranges allow (ff, 1.98 V, -40 C gives 2.26 and 0.17 ns). The code must reach the switch buffers within 3 ns of the edge.

The results of the logic benches and the flow are given below, from the same CI run.

| Figure | Value |
|---|---|
| Checks of `logic_bench` | 67, 0 failed |
| Settling of the 30 dB step in the model loop | 16 clocks up, 18 clocks down |
| Mean output of two carriers 40 clocks after the step and after the rise, beat peaks on falling and on rising edges (dBm) | -7.50, -8.38, -7.50, -6.78 |
| Mean output of two carriers 40 clocks after the fall, beat peaks on falling and on rising edges (dBm) | -7.40, -7.40 |
| Noise-like envelope 30 dB over the window, 2000 clocks | mean output -5.82 dBm, codes 19 to 27, 158 changes |
| Output checks of `logic_reset` | 476, 0 unknown |
| Cells after the flow | 60 flip-flops, 4,409 um2, 50 % of the core |
| Setup slack, slow and fast corner (ns) | 0.631, 0.939 |
| Hold slack, fast and slow corner (ns) | 0.194, 0.489 |
| Worst hold slack of the flow's own report (ns) | 0.187 |
| Routing DRC and antenna violations | 0, 0 |
| Flow run time | 320 s |

Both corners are timed on the flow's one nominal extraction (`6_final.spef`), not on a minimum and a maximum of the wires.

## 7. Typical characteristics

The plots are made by `make plots` (`scripts/plot_results.py`) from the run folders of the CI run named in section 4. The layout picture comes from `make layout_png`.

![Gain and step against code at 600 MHz, tt, extracted core](gain_sweep.png)

![Gain against frequency at codes 31, 23, 15 and 7, tt, model and extracted core](gain_band.png)

![Noise figure against frequency at code 31, four corners, extracted core](nf_band.png)

![Detector thresholds against corner, extracted core](thresholds.png)

![Closed-loop 30 dB step on transistors with the logic, tt](agc_step.png)

![30 dB step each way, model and logic](agc_step_model.png)

![Drawn vga_core](layout_vga_core.png)

## 8. Layout

`layout/vga_core.tcl` draws the core in batch Magic. Each main and dump device of the splitting array is split into 2 um unit fingers placed common-centroid with Ma0 around them, the two sides of the differential path mirror each other, and dummies close every row. The core measures 25,742 um2 and carries 2.5 pF of extracted wiring capacitance (CI run of commit 406d64b). It passes DRC in KLayout and Magic and LVS in netgen in its own sign-off (`signoff/vga_core.toml`), and the macro benches simulate its extraction.

## 9. Verification status

Every figure above comes from `signoff run` in CI or from `signoff sim`, with the runs named beside each table. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. In the CI run of commit 406d64b the macro and the core both ended `SIGNOFF PASS`, and `signoff/pending` holds the three analog cells that are not drawn yet (`atten`, `bias`, and the detector with its comparators), whose locked rows no configuration uses so far, and the nominal thresholds at the crossing `ff_hot_lv`, outside the four corners that CI judges (document "gist-rfvga crossing runs").

The detector thresholds are met at the four corners with 30 mismatch samples, with about 1 dB left to the -+2.5 dB limit. The detector whose paths swap roles took four recorded attempts (note "Detector paths that swap roles"). The fourth, adopted one gives a threshold sigma of 0.18 to 0.22 dB (high) and 0.31 to 0.36 dB (low), against 0.86 to 1.23 dB at the low threshold for the auto-zeroed detector of the earlier releases. Its nominal thresholds lie within -+0.44 dB at the four corners, and at 470 and 862 MHz within 0.4 dB of the 600 MHz figure at tt and ss_hot (`make thresholds_band`, document "gist-rfvga crossing runs").

The planted faults below are patches that sign-off applies to a copy of the project, each caught by the check given.

| Fault | Slip | Caught by |
|---|---|---|
| `no_startup` | start-up devices of the beta multiplier left out | `startup` row |
| `ratio_rule_dump` | dump devices Mb1 and Mb7 trade sizes in schematic and layout | `model_step_max` row |
| `swapped_ma7_unit` | one Ma7 unit of the core drawn as an Mb7 unit | LVS of `vga_core` |
| `inverted_rssi` | RSSI term of the ceiling condition inverted | `logic_bench` row |

The noise figure is an estimate from `.noise` with the comparator clock held low, because ngspice has no periodic noise analysis. The model has no compression, so its long records are small-signal.
