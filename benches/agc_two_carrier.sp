* agc_two_carrier.sp  closed loop with two carriers 5 MHz apart
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/loop_harness.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf     = 600meg
.param f_low    = 597.5meg
.param f_high   = 602.5meg

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 600 MHz tone for the gain run, then two equal carriers, 50 ohm a side
* The levels are differential peaks of the source on amp_tone and amp_pair.
* The control block sets the carriers from the maximum-code gain measured in
* the same run. The beat peaks at zero and every 200 ns, on falling edges.
Vtone amp_tone 0 0.04
Vpair amp_pair 0 0
Bsp   tonep 0 V = 0.5 * (v(amp_tone) * sin(2 * pi * {f_rf} * time)
+                 + v(amp_pair) * (sin(2 * pi * {f_low} * time) + sin(2 * pi * {f_high} * time)))
Bsn   tonen 0 V = -0.5 * (v(amp_tone) * sin(2 * pi * {f_rf} * time)
+                 + v(amp_pair) * (sin(2 * pi * {f_low} * time) + sin(2 * pi * {f_high} * time)))
Rsp   tonep inp 50
Rsn   tonen inn 50

* rssi1 held low
Vrs1 rssi1 0 0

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

* The mean output power at code 31 lies at the window centre, -6.4 dBm, so
* each carrier is 3 dB below it. The beat peaks 3 dB above the centre, past
* the high threshold, and falls to nothing, past the low threshold.
let carrier_dbm = -6.4 - 10 * log10(2) - gain_max
let carrier_volts = sqrt(0.1 * 10^(carrier_dbm / 10))
echo "source_gain_c31_db = $&gain_max"
echo "carrier_dbm = $&carrier_dbm"
alter Vtone dc = 0
alter Vpair dc = $&carrier_volts

delete all
save v(code) v(det_hi) v(det_lo)
tran 50p 2.5u 0 50p
set wr_singlescale
wrdata code_trace.txt v(code)
wrdata flag_trace.txt v(det_hi) v(det_lo)
.endc

.end
