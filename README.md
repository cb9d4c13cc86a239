# gist-rfvga

gist-rfvga is a differential RF variable-gain amplifier for SKY130 with its own gain-control loop. It is placed between the LNA and the quadrature mixer of a zero-IF handheld broadcast-TV tuner and covers 470 to 862 MHz. A 5-bit code gives 32 gains in nominal 1.6 dB steps over 49.6 dB, so a strong adjacent channel cannot saturate the chain while a weak wanted channel keeps its gain.

A capacitive attenuator feeds four switched, degenerated Gm cells at 0, -12.8, -25.6 and -38.4 dB, and exactly one cell is on. Its current enters a current-splitting cascode array, which passes a share of it to the 360 ohm poly loads and dumps the rest into the supply. The main and dump devices follow the ratio rule, so the share moves in eight steps of 1.6 dB. A detector of two paths that swap roles every half clock and two clocked comparators, auto-zeroed in every clock, tell the AGC logic whether the output lies above or below a window 4.8 dB wide, and the logic moves the code by one step per 20 MHz clock. In each half period the squarers of one path read the output while those of the other hold a tap of a poly string whose current is forced from `vref`, so each comparator sees the change of an A - B difference in which the gain mismatch of its squarers cancels. The logic runs on `clk_logic`, which the macro makes from its zero-phase generator after the falling edge of the comparator clock, so the code changes at the start of the zero phase and both halves of a decision see one code. A constant-gm beta-multiplier bias with start-up feeds the detector and comparators, and a reference loop on `vref` sets the gain path's currents, so the load drop is a ratio of poly resistors times `vref`. The core (four Gm cells and the splitting array) is drawn in Magic.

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
          bias: beta multiplier with start-up -> detector, comparators
                vref tail reference            -> Gm tails (vtail), vbg, vcas,
                                                  detector buffers
```

## 1. Results

The table below gives the figures of the specification's rows and of the project's own rows at the four locked corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low) and ss_hot (ss, 1.62 V, 85 C, resistors and capacitors low). All figures are from the CI run of commit 406d64b (`.ci/run` on a clean clone with an empty HOME, 2026-12-24), which ended `SIGNOFF PASS` for the macro and for the core after 4389 s on 8 cores. In that run the macro benches simulate the drawn core from the project's own Magic extraction (transistors and capacitance, no wire resistance, unit fingers of one device merged with their mismatch kept as independent units, `make layout`), which sign-off matches to the schematic by LVS before it uses it, and the attenuator, detector, comparators and bias from their schematics with estimated wire loads. Sign-off labels such a mixed netlist "schematic" in its table, because not every cell is drawn.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot | State |
|---|---|---|---|---|---|---|
| Smallest adjacent step at 600 MHz (dB) | at least 0.8 | 1.32 | 1.29 | 1.37 | 1.43 | met |
| Largest adjacent step at 600 MHz (dB) | at most 2.4 | 1.86 | 1.86 | 1.85 | 1.82 | met |
| Steps over 20 mismatch samples at tt (dB) | 0.8 to 2.4 | 1.25 to 1.90 | | | | met |
| Lowest maximum-code gain, 470 to 862 MHz (dB) | at least 6 | 8.66 | 8.96 | 7.61 | 7.66 | met |
| Highest noise figure at maximum code (dB) | at most 10 | 6.69 | 6.64 | 6.90 | 7.16 | met |
| IIP3 at code 15 (dBm) | at least +5 | +32.2 | +30.9 | +34.2 | +31.2 | met |
| IIP3 at code 31 (dBm), stretch | at least -8 | +5.9 | +5.1 | +6.9 | +4.7 | met |
| High threshold error, mean -+3 sigma of 30 samples (dB) | +-2.5 | -0.81/+0.41 | -1.07/+0.29 | -0.44/+0.73 | -0.27/+0.84 | met |
| Low threshold error, mean -+3 sigma of 30 samples (dB) | +-2.5 | -1.01/+0.81 | -1.46/+0.45 | -0.72/+1.26 | -0.63/+1.40 | met |
| Window, mean - 3 sigma of 30 samples (dB) | at least 2.4 | 3.71 | 3.90 | 3.65 | 3.60 | met |
| Nominal high and low threshold errors (dB), project rows | +-0.5 | -0.06, -0.06 | -0.31, -0.44 | +0.19, +0.31 | +0.44, +0.44 | met |
| Settling after a 30 dB step (cycles) | at most 40 | 30 | 30 | 30 | 27 | met |
| Code changes after settling | 0 | 0 | 0 | 0 | 0 | met |
| Supply current at 1.8 V (mA) | at most 7 | 5.08 | | | | met |
| Bias settling after a 1 us and a 100 us ramp (us) | at most 5 | 0.17, 0 | 0.54, 0 | 0.01, 0 | 0.12, 0 | met |
| Beta-multiplier loop gain peak (dB) | at most -2 | -5.29 | -5.48 | -5.12 | -4.90 | met |
| Tail reference loop phase margin (deg), project row | at least 60 | 83.1 | 83.8 | 82.8 | 83.9 | met |
| Tap current loop phase margin (deg), project row | at least 60 | 68.5 | 70.4 | 67.0 | 70.7 | met |
| Code changes with an RSSI trip inside the window | 0 | 0 | | | | met |
| Code changes with two carriers 5 MHz apart | 0 | 0 | | | | met |
| Mean output with two carriers 5 MHz apart over clocks 41 to 60 after a 30 dB step and after a rise to 5.2 dB over the window (dBm), project row | -8.8 to -4.0 | -6.82, -7.42 | | | | met |
| Code changes in clocks 41 to 60 of those steps, project row | 0 | 0, 0 | | | | met |
| Mean output with two carriers 5 MHz apart over clocks 41 to 60 after a 30 dB fall from above the window, beat peaks on falling and on rising edges (dBm), project row | -8.8 to -4.0 | -7.44, -7.44 | | | | met |
| Code changes in clocks 41 to 60 of those falls, project row | 0 | 0, 0 | | | | met |
| Sampled swing at the low comparator's preamp gate, low threshold (mV), project row | at least 30 | 127.0 | 196.7 | 70.8 | 68.1 | met |
| Detector error 75 ns after a common-mode step (dB), project row | +-0.3 | +0.002 | +0.005 | +0.001 | -0.001 | met |
| Logic clock lead over the flow's timed lead (ns), project row | at least 0 | 1.47 | 0.95 | 0.92 | 1.28 | met |
| Flow's latest logic clock edge less the edge (ns), project row | at least 0 | 2.59 | 1.29 | 3.19 | 0.96 | met |
| Largest fine-step deviation from 1.6 dB, drawn core alone, codes 24 to 31 (dB) | at most 0.8 | 0.27 | 0.27 | 0.26 | 0.23 | met |
| Model against transistors over 32 codes at 470, 600 and 862 MHz (dB) | at most 0.5 | 0.030 | 0.032 | 0.026 | 0.034 | met |
| Steps of the model at 600 MHz (dB), project rows | 0.8 to 2.4 | 1.32 to 1.86 | 1.29 to 1.86 | 1.37 to 1.85 | 1.43 to 1.82 | met |
| Failed checks of the logic bench | 0 | 0 | | | | met |
| Unknown outputs after reset | 0 | 0 | | | | met |
| Flow violations, worst setup and hold slack at slow and fast (ns) | 0, at least 0 | 0, 0.631, 0.187 | | | | met |

The core's own sign-off (`signoff/vga_core.toml`) in the same run passed DRC in KLayout and Magic, LVS in netgen and the capacitance extraction, and caught the planted layout fault on LVS. The drawn core is 25,742 um2 with 2.5 pF of extracted wiring capacitance.

The gain against code below is from the tt run of that CI run (`make plots`, from `scripts/plot_results.py`). The closed-loop step is from the tt run of `agc_step` in the same CI run. The picture of the drawn core comes from `make layout_png`.

![Gain and step against code at 600 MHz](doc/gain_sweep.png)

![Gain code and detector flags through the 30 dB step](doc/agc_step.png)

![Drawn vga_core](doc/layout_vga_core.png)

The document "gist-rfvga datasheet" in `doc/` gives the interface, its timing, the electrical characteristics, the real-number model, the logic's implementation and the plots of the main curves.

## 2. Ports

The analog macro `rfvga` (`cells/rfvga.spice`) has the ports below. Levels in dBm are 10 log10(Vpk^2 / (2 x 50 ohm x 1 mW)), with Vpk the differential peak at the pins.

| Port | Direction | Domain | Description |
|---|---|---|---|
| `vdd`, `vss` | supply | analog | 1.8 V supply (1.62 to 1.98 V) and ground |
| `inp`, `inn` | in | RF | input from a 100 ohm differential source, AC-coupled inside |
| `outp`, `outn` | out | RF | output into an AC-coupled mixer of 300 fF a side; the DC level is set by the loads and moves with the code (1.26 to 1.65 V at tt) |
| `csel0` to `csel3` | in | `vdig` | coarse select, one-hot, bit k enables the Gm cell at -12.8 x (3 - k) dB |
| `fsel1` to `fsel7` | in | `vdig` | fine select, thermometer, bit k steers main device k to the load |
| `clk` | in | `vdig` | 20 MHz comparator clock, decisions on the falling edge |
| `vref` | in | analog | 1.2 V through 1 kohm; the reference of the detector's tap current and of the gain path's currents (at code 31 the load drop is 0.41 `vref`) |
| `det_hi`, `det_lo` | out | analog | output above the high threshold (-4.0 dBm), output below the low threshold (-8.8 dBm) |
| `clk_logic` | out | analog | loop clock of `agc_ctrl`, rising 2.3 to 5.0 ns after the falling edge of `clk` (3.4 ns at tt) |

The logic `agc_ctrl` (`rtl/agc_ctrl.sv`) is a separate block on `vdig`, described in the document "AGC logic". Gain code c is coarse c >> 3 and fine c & 7, and reset selects code 31, the maximum gain.

## 3. Files

The design is kept in the files below.

| Path | Content |
|---|---|
| `cells/` | one subcircuit a file: `atten`, `gm_cell`, `split_array`, `vga_core`, `detector`, `comparator`, `bias`, and the top `rfvga` |
| `rtl/` | `agc_ctrl.sv` and its cosimulation wrapper `agc_cosim.v` |
| `model/` | the real-number model `rfvga_model.sv`, its gain-table deck and testbench, and the logic bench |
| `flow/` | settings, constraints and script of `agc_ctrl` through the stock OpenROAD flow |
| `layout/` | `vga_core.tcl`, the Magic script that draws the core from the kit's device generators, and the script of its picture |
| `benches/` | plain ngspice testbenches, one a figure group |
| `scripts/` | measurements that turn waveforms into figures, and the plot script |
| `tests/` | pytest tests of the measurements and the logic, with their cases |
| `signoff/` | sign-off configurations of the macro and the core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs outside CI |
| `doc/` | datasheet, design review, crossing runs, logic description and design notes |

## 4. Use

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic, KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3, and `signoff`, the sign-off command installed on the design machines. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure stands on the pending list. The Python packages of the tests and plots (`requirements.txt`) are installed into `build/pydeps` by the targets that need them.

Two commands do all the set-up. The first builds the logic library, draws the core and runs the closed-loop step at tt on the extracted core (1608 s on a fresh clone of 406d64b with an empty HOME, 2026-12-24, beside a CI run: 30 cycles, no code change after; see the note "Loop benches out of time on the extracted core" for why it was once much longer), and the second builds the same library, installs the Python packages and passes the tests.

```
make agc_step
make test
```

The other targets are these:

| Target | What it does |
|---|---|
| `make layout` | draws `vga_core` into `build/layout/vga_core.gds` and extracts the simulation netlist `build/layout/vga_core_sim.spice` (Magic in batch, about 15 s) |
| `make layout_png` | writes the committed picture `doc/layout_vga_core.png` from that GDS |
| `make signoff` | the whole sign-off of `signoff/vga_core.toml` and then `signoff/rfvga.toml`, which is what CI runs (`.ci/run`); it leaves `build/signoff/NAME/report.json` |
| `make crossings` | the crossing runs outside CI, recorded in the document "gist-rfvga crossing runs" |
| `make thresholds_band` | the nominal thresholds at 470, 600 and 862 MHz at tt and ss_hot, outside CI, recorded in the same document |
| `make plots` | the datasheet plots from the run folders of the last `make signoff` |
| `make flow` | `agc_ctrl` through the stock OpenROAD flow in `build/flow`, about 90 s |
| `make logic_bench`, `make logic_reset` | the logic benches in Icarus, in `build/` |

## 5. Open items

Every row not met and every part not built stands in `signoff/pending`, with its best figure and reason, and CI prints the list. Every row of the specification and of the project is met in the CI run of commit 406d64b. The list holds the three analog cells that are still schematics (`atten`, `bias`, and the detector with its comparators as `detector_bank`), whose locked rows on the drawn cell no configuration uses yet, and the nominal thresholds at the crossing `ff_hot_lv`, which lies outside the four corners that CI judges.

The detector thresholds were out of reach with the auto-zeroed detector of the earlier releases, whose threshold sigma of 0.86 to 1.23 dB came from the difference between its main and replica paths (notes "Detector thresholds under mismatch" and "Auto-zeroed detector thresholds under mismatch"). The detector whose paths swap roles removes that difference and, in its fourth recorded attempt, meets the three threshold rows at the four corners with 30 samples and the nominal rows within -+0.44 dB (note "Detector paths that swap roles").
