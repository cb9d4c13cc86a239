# AGC logic

## 1. Design

`agc_ctrl` closes the gain-control loop of the VGA. It holds the 5-bit gain code, reads the two detector comparators and the two downstream RSSI flags once per 20 MHz clock, and moves the code by at most one step per clock. Code 31 is the maximum gain. The coarse part (`code >> 3`) selects one of the four Gm cells and the fine part (`code & 7`) sets the splitting array.

The logic runs on the macro's `clk_logic`, which rises 2.3 to 5.0 ns after the falling edge of the comparator clock (3.4 ns at tt). The comparators decide at that falling edge and their flags settle within 0.4 ns, so the flags are sampled at the next rising edge of `clk_logic`, and the code, `csel` and `fsel` change early in the detector's zero phase. Both halves of the next decision then see one code. The flow times each library against the edge at its own process, with the figures of the note "Logic clock from the zero phase". `csel` and `fsel` are decoded from the next code and registered, so the switch drivers never see a decode glitch when several code bits change together.

The logic is synthesisable SystemVerilog with an active-low asynchronous reset. It contains 60 flip-flops and no latches.

## 2. Ports

The ports of `agc_ctrl` are listed below.

| Port | Dir | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | 20 MHz loop clock, the macro's `clk_logic` |
| `rst_n` | in | 1 | asynchronous reset, active low, selects code 31 |
| `det_hi` | in | 1 | output above the high threshold |
| `det_lo` | in | 1 | output below the low threshold |
| `rssi1`, `rssi2` | in | 1 | downstream RSSI flags, high for too much power |
| `code` | out | 5 | gain code, for observation |
| `csel` | out | 4 | coarse select, one-hot, bit `code >> 3` set |
| `fsel` | out | 7 (`[7:1]`) | fine select, thermometer, bit k set for k <= `code & 7` |

The parameters below set the loop timing.

| Parameter | Default | Description |
|---|---|---|
| `RUN_LENGTH` | 12 | decisions kept for the counts, the span of a rise in progress, and the run of raise decisions that lets a raise follow a raise |
| `LOWER_LEAD` | 4 | lead of the lower over the raise decisions among the kept ones needed for a lowering |
| `RAISE_COUNT` | 9 | raise decisions among the kept ones, with no lower decision, needed for a raise |
| `RISE_COUNT` | 6 | the same while a rise is in progress, in the `RUN_LENGTH` decisions after a raise |
| `RETRY_COUNT` | 4096 | clocks from the last RSSI lowering to the release of the ceiling |
| `COARSE_HOLD` | 1 | ignore the decision of the clock after a coarse change |

## 3. Operation

Each clock yields one decision from the sampled flags, as the table below gives. Lowering has priority over raising.

| `det_hi` | `rssi1` or `rssi2` | `det_lo` | Decision |
|---|---|---|---|
| 1 | x | x | lower |
| x | 1 | x | lower |
| 0 | 0 | 1 | raise |
| 0 | 0 | 0 | hold |

The logic keeps the decisions of the last `RUN_LENGTH` clocks. A lower decision lowers the code by one step when, counting itself, the lower decisions among the kept ones outnumber the raise decisions by at least `LOWER_LEAD`. Holds count for neither side. A raise decision raises the code by one step when no lower decision is among the kept ones and, counting itself, at least `RAISE_COUNT` of them are raise decisions, or `RISE_COUNT` while a rise is in progress, in the `RUN_LENGTH` decisions after a raise. The decision right after a raise raises again only when it completes a run of `RUN_LENGTH` raise decisions. A steady input above the window therefore lowers the code at the fourth clock and then at every clock, and one below it raises the code at the ninth clock, at the eleventh and then at every clock while the decisions last. The code saturates at 0 and 31 and never wraps.

The count keeps the loop from following the envelope of a modulated input inside the window, and it still lowers one above the window. Two equal carriers 5 MHz apart move the short-term power with a 200 ns period (four clocks), from twice the mean at the beat's peak to nothing at its null. With the mean inside the window, the lower decisions of a beat lead the raise decisions by at most one, three in a count of 12, whatever the phase of the beat against the clock. With the mean more than 3.3 dB over the high threshold they lead by at least two in every beat, so the code is lowered at any phase, and from 0.6 dB over the threshold it is lowered at most phases. A descent of two carriers can pass up to two codes beyond the first code inside the window, because the count still holds the lower decisions taken at the codes above, and it still ends inside the nominal window, three steps wide.

On the raise side, a beat of two carriers inside the window gives at most two raise decisions, at and next to its null, and so at most six in the count of 12, under `RAISE_COUNT`, whatever the phase. Under the window a beat gives three or four raise decisions and the code is raised, except at phases where the two highest samples of a beat still read inside the window, which happens up to about 2.3 dB under the low threshold. At such a phase the flags are those of carriers inside the window, so the loop cannot tell the two apart and leaves the code. A rise already in progress goes on at two raise decisions a beat, `RISE_COUNT` in 12, until a peak reads over the high threshold and its lower decision stops the rise. With the nominal window no peak reads over the high threshold while the mean lies under 4.8 - 3 = 1.8 dB over the low threshold. Two carriers falling from above the window to under it rise by a run of raise decisions, and the rise carries them into the window: in a behavioural model of the loop, not kept in the project, falls to 33 levels at eight phases of the beat all ended inside the nominal window with no code change in clocks 41 to 60, and the two falls of the logic bench and of the whole circuit end inside it. The decision right after a raise needs a run, so a beating input steps at most at every second clock. In the same model a window narrowed by mismatch towards 2.4 dB still ended some descents and falls outside it, fewer than with a run of 12 raise decisions.

After every change of the coarse part the decision of the next clock is ignored. The code holds and the decision is not kept, so a coarse crossing costs exactly one clock. The hold covers the detector settling from the output common-mode step of a coarse change.

A lowering taken while `rssi1` or `rssi2` is high makes the new code a ceiling. `det_lo` cannot raise the code above the ceiling until it is released, either by reset or by the retry timer `RETRY_COUNT` clocks after the last RSSI lowering. With the defaults, the code can first rise above the ceiling at the 4097th clock edge after that lowering. Without the ceiling, an RSSI trip point inside the detector window gives a limit cycle (lower on RSSI, raise on `det_lo`). With it, the loop retries only once per timer period.

## 4. Cosimulation

`rtl/agc_cosim.v` wraps `agc_ctrl` with one input and one output vector for d_cosim, because vlnggen reorders separate ports. A d_cosim bracket list maps its vector most significant bit first. The table below gives the bit order.

| Vector | Bits | Signal |
|---|---|---|
| `in` | 5 | `clk` |
| `in` | 4 | `rst_n` |
| `in` | 3 | `det_hi` |
| `in` | 2 | `det_lo` |
| `in` | 1 | `rssi1` |
| `in` | 0 | `rssi2` |
| `out` | 15:11 | `code[4:0]` |
| `out` | 10:7 | `csel[3:0]` |
| `out` | 6:0 | `fsel[7:1]` |

`make cosim` builds `build/cosim/agc_cosim.so` with `ngspice vlnggen`, and the library is never committed. A deck reaches it through the sign-off root variable, and the instance and bridges of `benches/cosim_smoke.sp` are the ones in use:

```
ain    [clk rst_n det_hi det_lo rssi1 rssi2] [d_clk d_rst_n d_hi d_lo d_rs1 d_rs2] to_digital
alogic [d_clk d_rst_n d_hi d_lo d_rs1 d_rs2]
+      [d_c4 d_c3 d_c2 d_c1 d_c0 d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1] agc
aout   [d_c4 d_c3 d_c2 d_c1 d_c0 d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1]
+      [c4 c3 c2 c1 c0 cs3 cs2 cs1 cs0 f7 f6 f5 f4 f3 f2 f1] to_analog

.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
.model agc        d_cosim    simulation="$ROOT/build/cosim/agc_cosim.so" delay=300p
.model to_analog  dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p
```

The 300 ps output delay stands for the clock-to-output delay of the flip-flops. The registers of the Verilator model start at zero, and the asynchronous reset acts only on an edge of `rst_n` or at the first rising clock edge. Until then every output is zero (no Gm cell on), so a deck drops `rst_n` shortly after time zero. The operating point is still solved with all outputs at zero.

## 5. Verification

`make test` builds the library and runs the pytest suite under `tests/`. The results of the last run are given below.

| Test | Content | Result |
|---|---|---|
| `tests/agc_ctrl_tb.sv` (Icarus) | reset to 31 ahead of any clock and with flags asserted, saturation at 31 and 0, the count of lower decisions from a clear history and against a history of raises, through holds, with a raise decision inside it and with its oldest decision dropped, the count of raise decisions after a history of lower ones, from a clear history, through holds and against a lower decision among the kept ones, the decision right after a raise, a rise in progress and its end at a lower decision, lowering priority (`det_hi` with `det_lo`, RSSI with `det_lo`, both RSSI flags), the exact code sequence over three coarse holds, `COARSE_HOLD` off, every decision pattern of period 4 (three raises and a hold raise the code, any other lead of at most zero a period holds it, a lead of two or more lowers it, a lead of one holds it after three periods), 4000 clocks of random flags, the RSSI ceiling and its release by the timer on the expected clock and by reset, an RSSI trip point inside the window that must not limit-cycle, and a cycle-by-cycle reference model with decode checks at every code | 17956 checks, 0 failures |
| Verilator lint | `-Wall` on `agc_ctrl` and `agc_cosim` | clean |
| `benches/cosim_smoke.sp` (ngspice, d_cosim) | asynchronous reset to 31 before the first clock, `csel` 1000 and `fsel` 1111111 at reset, first step at the edge that samples the 4th `det_hi` (675 ns plus logic delay), code 5 with `csel` 0001 and `fsel` 0011111 after 32 clocks of `det_hi` | pass |
| Measurement scripts | `scripts/agc_settle.py` and `scripts/two_tone.py` on the synthetic traces in `tests/cases` | pass |

The testbench prints `checks = N` and `failures = N` and exits non-zero on any failure.

Three command benches of the macro's sign-off cover the finished block. `logic_bench` closes `agc_ctrl` through the real-number model, `logic_reset` checks for unknown outputs after reset in Icarus at RTL and on a Yosys gate-level netlist, and `logic_flow` takes the block through the stock OpenROAD flow on sky130_fd_sc_hd. Their cases and figures are given in the "gist-rfvga datasheet", section 6.
