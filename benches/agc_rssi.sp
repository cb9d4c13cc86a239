* agc_rssi.sp  closed loop with an RSSI trip point inside the window
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/loop_harness.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf     = 600meg

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 600 MHz tone, 50 ohm a side
* The level is the differential peak of the source on amp, which the control
* block sets from the maximum-code gain measured in the same run.
Vamp  amp   0 0.04
Bsp   tonep 0 V = 0.5 * v(amp) * sin(2 * pi * {f_rf} * time)
Bsn   tonen 0 V = -0.5 * v(amp) * sin(2 * pi * {f_rf} * time)
Rsp   tonep inp 50
Rsn   tonen inn 50

* ------------------------------------------------------------------------------
* Downstream RSSI detector (behavioural)
* ------------------------------------------------------------------------------
* rectified output, two RC sections of 2.5 ns
Brect rect 0 V = abs(v(outp) - v(outn))
Rav1  rect avg1 1k
Cav1  avg1 0    2.5p
Rav2  avg1 avg  10k
Cav2  avg  0    0.25p

* The trip source holds the mean rectified voltage of a sine at the trip
* level, set by the control block. The flag is decided at the falling clock
* edge and held, as the detector comparators are.
Vtrip trip 0 0.077
Bover over 0 V = v(avg) - v(trip)
Aover  [over] [d_over] rssi_slicer
Aclkb  d_clk d_clkb rssi_inverter
Ahold  d_over d_clkb NULL NULL d_rssi NULL rssi_flop
Arssi  [d_rssi] [rssi1] to_analog

.model rssi_slicer   adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
.model rssi_inverter d_inverter rise_delay=10p fall_delay=10p
.model rssi_flop     d_dff      clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* With the extracted core's thousand unit devices and the auto-zeroed detector
* a loop run takes over ten times as long as agc_step's 9 minutes in release
* 0.1. Code decisions sit 1.4 dB inside the window, so ngspice's default
* relative tolerance serves here; it cut a scratch copy of the agc_step run by
* a fifth, and moved its code-31 gain by 0.0001 dB. The project's 1e-4 stays
* for the gain, noise and distortion figures.
option reltol=1e-3

* RSSI trip and code-31 output level
let trip_dbm = -8.3
let out_dbm = trip_dbm + 0.6
let trip_volts = 2 / pi * sqrt(0.1 * 10^(trip_dbm / 10))
alter Vtrip dc = $&trip_volts

* maximum-code gain from the source
* The level is set at the source, so the gain includes the 50 ohm divider.
save v(outp) v(outn) v(tonep) v(tonen) v(code)
tran 50p 200n 0 50p
let out_diff = v(outp) - v(outn)
let source_diff = v(tonep) - v(tonen)
let out_level = -1
let source_level = -1
let code_pre = -1
meas tran out_level rms out_diff from=150n to=200n
meas tran source_level rms source_diff from=150n to=200n
meas tran code_pre find v(code) at=195n
if code_pre < 30.5
  echo "error: the code left 31 before the gain was measured"
  quit 1
end
if out_level <= 0
  echo "error: no output level at code 31"
  quit 1
end
if source_level <= 0
  echo "error: no source level"
  quit 1
end
let gain_max = 20 * log10(out_level / source_level)

* The output at code 31 lies 0.6 dB above the RSSI trip, so one RSSI lowering
* (code 30) puts it about 1 dB below the trip and below the low threshold,
* where det_lo asks to raise the code again.
let level_dbm = out_dbm - gain_max
let level_volts = sqrt(0.1 * 10^(level_dbm / 10))
echo "source_gain_c31_db = $&gain_max"
echo "level_dbm = $&level_dbm"
alter Vamp dc = $&level_volts

delete all
save v(code) v(det_hi) v(det_lo) v(rssi1)
tran 50p 2.9u 0 50p
set wr_singlescale
wrdata code_trace.txt v(code)
wrdata flag_trace.txt v(det_hi) v(det_lo) v(rssi1)
.endc

.end
