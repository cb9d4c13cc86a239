* agc_step.sp  closed-loop response to a 30 dB input step
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/loop_harness.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf     = 600meg
.param t_up     = 0.5u
.param t_down   = 3.5u
.param t_edge   = 1n

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 600 MHz tone stepped up at t_up and back at t_down, 50 ohm a side
* The two levels are differential peak volts on amp_low and amp_high, which the
* control block sets from the maximum-code gain measured in the same run.
Vlow  amp_low  0 0.04
Vhigh amp_high 0 1.26
Venv  envelope 0 pwl(0 0 {t_up} 0 {t_up + t_edge} 1 {t_down} 1 {t_down + t_edge} 0)
Bsp   tonep 0 V = 0.5 * (v(amp_low) + (v(amp_high) - v(amp_low)) * v(envelope)) * sin(2 * pi * {f_rf} * time)
Bsn   tonen 0 V = -0.5 * (v(amp_low) + (v(amp_high) - v(amp_low)) * v(envelope)) * sin(2 * pi * {f_rf} * time)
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

* maximum-code gain
* d_cosim does not apply the reset at the operating point, so the gain is taken
* from a short transient at code 31, 30 periods after the reset is released.
tran 50p 200n 0 50p
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
meas tran out_rms rms out_diff from=150n to=200n
meas tran in_rms  rms in_diff  from=150n to=200n
meas tran code_pre find v(code) at=195n
if code_pre < 30.5
  echo "error: the code left 31 before the gain was measured"
  quit 1
end
let gain_max = 20 * log10(out_rms / in_rms)

* Levels put the maximum-code output 1.4 dB above the low threshold, so the
* low level is settled at code 31 only from inside the window, and the high
* level must bring the loop down across the 24/23 and 16/15 boundaries.
let low_dbm = -7.4 - gain_max
let high_dbm = low_dbm + 30
let low_volts = sqrt(0.1 * 10^(low_dbm / 10))
let high_volts = sqrt(0.1 * 10^(high_dbm / 10))
echo "gain_c31_db = $&gain_max"
echo "level_low_dbm = $&low_dbm"
echo "level_high_dbm = $&high_dbm"
alter Vlow dc = $&low_volts
alter Vhigh dc = $&high_volts

save v(code) v(det_hi) v(det_lo)
tran 50p 6.5u 0 50p
set wr_singlescale
wrdata agc_trace.txt v(code) v(det_hi) v(det_lo)
.endc

.end
