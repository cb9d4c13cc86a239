* agc_two_carrier_step.sp  closed loop with two carriers stepped above the window
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/loop_harness.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* level_case 1: -32 to -2 dBm in all at the pins, a 30 dB step from code 31
* level_case 2: code-31 output at the window centre, then 5.2 dB over the
*               high threshold (+1.2 dBm)
.param f_rf       = 600meg
.param f_low      = 600meg
.param f_high     = 605meg
.param t_step     = 0.5u
.param t_edge     = 1n
.param level_case = 1
.csparam case_number = {level_case}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 600 MHz tone for the gain run, then two equal carriers, 50 ohm a side
* The levels are differential peaks of each carrier at the source, on
* amp_low before t_step and on amp_high after it. The control block sets them
* from the gains measured in the same run. The beat peaks at zero and every
* 200 ns, on falling edges, and the step falls on a falling edge too.
Vtone amp_tone 0 0.04
Vlow  amp_low  0 0
Vhigh amp_high 0 0
Venv  envelope 0 pwl(0 0 {t_step} 0 {t_step + t_edge} 1)
Bpair amp_pair 0 V = v(amp_low) + (v(amp_high) - v(amp_low)) * v(envelope)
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

* code-31 gains from the source and from the pins
save v(outp) v(outn) v(inp) v(inn) v(tonep) v(tonen) v(code)
tran 50p 200n 0 50p
let out_diff = v(outp) - v(outn)
let pin_diff = v(inp) - v(inn)
let source_diff = v(tonep) - v(tonen)
let out_level = -1
let pin_level = -1
let source_level = -1
let code_pre = -1
meas tran out_level rms out_diff from=150n to=200n
meas tran pin_level rms pin_diff from=150n to=200n
meas tran source_level rms source_diff from=150n to=200n
meas tran code_pre find v(code) at=195n
if code_pre < 30.5
  echo "error: the code left 31 before the gain was measured"
  quit 1
end
if out_level <= 0 | pin_level <= 0 | source_level <= 0
  echo "error: no output, pin or source level at code 31"
  quit 1
end
let gain_max = 20 * log10(out_level / pin_level)
let pin_loss = 20 * log10(pin_level / source_level)

* total levels at the pins
if case_number = 1
  let low_dbm = -32
  let high_dbm = -2
else
  if case_number = 2
    let low_dbm = -6.4 - gain_max
    let high_dbm = 1.2 - gain_max
  else
    echo "error: level_case must be 1 or 2"
    quit 1
  end
end

* Each carrier carries half the power. The source peak is the pin peak less
* the divider of the source and the input.
let low_volts = sqrt(0.1 * 10^((low_dbm - 10 * log10(2)) / 10)) / 10^(pin_loss / 20)
let high_volts = sqrt(0.1 * 10^((high_dbm - 10 * log10(2)) / 10)) / 10^(pin_loss / 20)
echo "gain_c31_db = $&gain_max"
echo "level_low_dbm = $&low_dbm"
echo "level_high_dbm = $&high_dbm"
alter Vtone dc = 0
alter Vlow dc = $&low_volts
alter Vhigh dc = $&high_volts

* 60 clocks after the step
* The mean output is taken over the last 20 clocks, from the 41st falling edge
* after the step on, and the code must not change in them.
delete all
save v(code) v(det_hi) v(det_lo) v(outp) v(outn)
tran 50p 3.55u 0 50p
let out_diff = v(outp) - v(outn)
let out_rms = -1
meas tran out_rms rms out_diff from=2.55u to=3.55u
if out_rms <= 0
  echo "error: no output level after the step"
  quit 1
end
let out_mean_dbm = 10 * log10(out_rms^2 / 0.05)
echo "out_mean_dbm = $&out_mean_dbm"
set wr_singlescale
wrdata code_trace.txt v(code)
wrdata flag_trace.txt v(det_hi) v(det_lo)
.endc

.end
