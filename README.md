# gist-rfvga

gist-rfvga is a differential RF variable-gain amplifier for SKY130 with its own gain-control loop. It is placed between the LNA and the quadrature mixer of a zero-IF handheld broadcast-TV tuner and covers 470 to 862 MHz. A 5-bit code gives 32 gains in nominal 1.6 dB steps over 49.6 dB, so a strong adjacent channel cannot saturate the chain while a weak wanted channel keeps its gain.

A capacitive attenuator feeds four switched, degenerated Gm cells at 0, -12.8, -25.6 and -38.4 dB, and exactly one cell is on. Its current enters a current-splitting cascode array, which passes a share of it to the 360 ohm poly loads and dumps the rest into the supply. The main and dump devices follow the ratio rule, so the share moves in eight steps of 1.6 dB. A squarer detector at the output and two clocked comparators tell the AGC logic whether the output lies above or below a window 4.8 dB wide, and the logic moves the code by one step per 20 MHz clock. A constant-gm beta-multiplier bias with start-up feeds every block.

```
            +--------+  g0..g3   +----------+  sp,sn   +-------------+  outp,outn
 inp,inn -->| atten  |---------->| 4 x gm   |--------->| split_array |------------+--> mixer
            +--------+           |  cell    |          |  + loads    |            |   (300 fF)
                                 +----------+          +-------------+            |
                    csel[3:0] ------^              fsel[7:1] ---^                 v
                                                                           +-----------+
   vref (1.2 V, 1 kohm) ------------------------------------------------->| detector  |
                                                                           +-----------+
                                                               vdet, vrefh, vrefl |
                                                                                  v
      +-------+  csel, fsel   +----------+  det_hi, det_lo   +-------------------------+
      | kit   |<--------------| agc_ctrl |<------------------| comparators (clk)       |
      | bufs  |               |  (SV)    |<-- rssi1, rssi2    +-------------------------+
      +-------+               +----------+<-- clk, rst_n
          bias: beta multiplier with start-up -> tail, vbg, vcas, detector biases
```

## 1. Results

The table below gives the figures of the specification's rows and of the project's own loop and detector rows. Every figure comes from the schematic with transistors, junction areas and estimated wire loads, none from a model or an extracted layout. All figures are from the CI run of commit add7643 (`.ci/run` on a clean clone with an empty HOME, 2026-12-21), which ended `SIGNOFF OPEN` after 1213 s on 8 cores. A missed row stands on the pending list with its reason.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| Smallest adjacent step at 600 MHz (dB) | at least 0.8 | 1.51 | 1.47 | 1.49 | met |
| Largest adjacent step at 600 MHz (dB) | at most 2.4 | 1.79 | 1.79 | 1.85 | met |
| Steps over 20 mismatch samples at tt (dB) | 0.8 to 2.4 | 1.41 to 2.11 | | | met |
| Lowest maximum-code gain, 470 to 862 MHz (dB) | at least 6 | 9.39 | 9.04 | 8.22 | met |
| Highest noise figure at maximum code (dB) | at most 10 | 6.85 | 7.16 | 7.24 | met |
| IIP3 at code 15 (dBm) | at least +5 | +29.5 | +28.6 | +30.1 | met |
| IIP3 at code 31 (dBm), stretch | at least -8 | +3.6 | +2.9 | +3.8 | met |
| High threshold error, mean -+3 sigma of 30 samples (dB) | +-2.5 | -7.15/+6.49 | -7.00/+6.78 | -9.44/+8.22 | missed, pending |
| Low threshold error, mean -+3 sigma of 30 samples (dB) | +-2.5 | -9.39/+9.91 | -9.08/+9.34 | -11.20/+11.51 | missed, pending |
| Window, mean - 3 sigma of 30 samples (dB) | at least 2.4 | -4.55 | -4.31 | -7.31 | missed, pending |
| Settling after a 30 dB step (cycles) | at most 40 | 32 | 29 | 32 | met |
| Code changes after settling | 0 | 0 | 0 | 0 | met |
| Supply current at 1.8 V (mA) | at most 7 | 3.83 | | | met |
| Bias settling after a 1 us and a 100 us ramp (us) | at most 5 | 0, 0 | 0, 0 | 0, 0 | met |
| Beta-multiplier loop gain peak (dB) | at most -2 | -5.29 | -5.48 | -5.12 | met |
| Code changes with an RSSI trip inside the window | 0 | 0 | | | met |
| Code changes with two carriers 5 MHz apart | 0 | 0 | | | met |
| Detector swing at the low threshold (mV) | at least 40 | 86.6 | 48.4 | 50.8 | met |
| Detector error 75 ns after a common-mode step (dB) | +-0.3 | -0.0005 | -0.0063 | +0.0009 | met |
| Model against transistors, logic bench, reset test, flow | | | | | not built, pending |

The gain against code and the closed-loop step, both from the tt runs of that CI run, are plotted below (`make plots`, from `scripts/plot_results.py`).

![Gain and step against code at 600 MHz](doc/gain_sweep.png)

![Gain code and detector flags through the 30 dB step](doc/agc_step.png)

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
| `vref` | in | analog | detector reference, 1.2 V through 1 kohm |
| `det_hi`, `det_lo` | out | analog | output above the high threshold (-4.0 dBm), output below the low threshold (-8.8 dBm) |

The logic `agc_ctrl` (`rtl/agc_ctrl.sv`) is a separate block on `vdig`, described in `doc/logic.md`. Gain code c is coarse c >> 3 and fine c & 7, and reset selects code 31, the maximum gain.

## 3. Files

The design is kept in the files below.

| Path | Content |
|---|---|
| `cells/` | one subcircuit a file: `atten`, `gm_cell`, `split_array`, `vga_core`, `detector`, `comparator`, `bias`, and the top `rfvga` |
| `rtl/` | `agc_ctrl.sv` and its cosimulation wrapper `agc_cosim.v` |
| `benches/` | plain ngspice testbenches, one a figure group |
| `scripts/` | measurements that turn waveforms into figures |
| `tests/` | pytest tests of the measurements and the logic, with their cases |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, logic description and design notes |

## 4. Use

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command installed on the design machines. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure stands on the pending list.

Two commands do all the set-up. The first builds the logic library and runs the closed-loop step at tt, and the second builds the same library and passes the tests.

```
make agc_step
make test
```

`make signoff` runs the whole sign-off of `signoff/rfvga.toml`, which is what CI runs (`.ci/run`). It prints the rows and their figures and leaves `build/signoff/rfvga/report.json`.

## 5. Open items

Every row not met and every part not built yet stands in `signoff/pending`, with its best figure and reason, and CI prints the list. Release 0.1 is the whole circuit at typical with the loop closed. The drawn core, the real-number model, the logic bench, reset test and flow, the datasheet and the crossing runs come in later releases.
