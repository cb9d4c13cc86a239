* agc_two_carrier_step.sp  closed loop with two carriers stepped across the window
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
* level_case 3: agc_step's levels the other way: 30 dB over the level that
*               puts the code-31 output 1.4 dB above the low threshold, then
*               that level, beat peaks on falling edges of clk
* level_case 4: the same fall with the beat peaks on rising edges of clk
* Every case holds its first level for 50 clocks from reset, which a descent
* from code 31 to the window needs in cases 3 and 4, and steps on a falling
* edge.
.param f_rf       = 600meg
.param f_low      = 600meg
.param f_high     = 605meg
.param t_step     = 2.5u
.param t_edge     = 1n
.param level_case = 1
.param t_beat     = {level_case == 4 ? 25n : 0}
.csparam case_number = {level_case}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 600 MHz tone for the gain run, then two equal carriers, 50 ohm a side
* The levels are differential peaks of each carrier at the source, on
* amp_first before t_step and on amp_second after it. The control block sets
* them from the gains measured in the same run. The beat peaks at t_beat and
* every 200 ns after it: on falling edges, or on rising edges in case 4.
Vtone   amp_tone   0 0.04
Vfirst  amp_first  0 0
Vsecond amp_second 0 0
Venv    envelope   0 pwl(0 0 {t_step} 0 {t_step + t_edge} 1)
Bpair   amp_pair   0 V = v(amp_first) + (v(amp_second) - v(amp_first)) * v(envelope)
Bsp     tonep 0 V = 0.5 * (v(amp_tone) * sin(2 * pi * {f_rf} * time)
+                   + v(amp_pair) * (sin(2 * pi * {f_low} * (time - {t_beat}))
+                                  + sin(2 * pi * {f_high} * (time - {t_beat}))))
Bsn     tonen 0 V = -0.5 * (v(amp_tone) * sin(2 * pi * {f_rf} * time)
+                    + v(amp_pair) * (sin(2 * pi * {f_low} * (time - {t_beat}))
+                                   + sin(2 * pi * {f_high} * (time - {t_beat}))))
Rsp     tonep inp 50
Rsn     tonen inn 50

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
  let first_dbm = -32
  let second_dbm = -2
else
  if case_number = 2
    let first_dbm = -6.4 - gain_max
    let second_dbm = 1.2 - gain_max
  else
    if case_number = 3 | case_number = 4
      let second_dbm = -7.4 - gain_max
      let first_dbm = second_dbm + 30
    else
      echo "error: level_case must be 1, 2, 3 or 4"
      quit 1
    end
  end
end

* Each carrier carries half the power. The source peak is the pin peak less
* the divider of the source and the input.
let first_volts = sqrt(0.1 * 10^((first_dbm - 10 * log10(2)) / 10)) / 10^(pin_loss / 20)
let second_volts = sqrt(0.1 * 10^((second_dbm - 10 * log10(2)) / 10)) / 10^(pin_loss / 20)
echo "gain_c31_db = $&gain_max"
echo "level_first_dbm = $&first_dbm"
echo "level_second_dbm = $&second_dbm"
alter Vtone dc = 0
alter Vfirst dc = $&first_volts
alter Vsecond dc = $&second_volts

* 60 clocks after the step
* The code just before the step is printed. The mean output is taken over the
* last 20 clocks, from the 41st falling edge after the step on, and the code
* must not change in them.
delete all
save v(code) v(det_hi) v(det_lo) v(outp) v(outn)
tran 50p 5.55u 0 50p
let out_diff = v(outp) - v(outn)
let out_rms = -1
let code_before = -1
meas tran code_before find v(code) at=2.495u
meas tran out_rms rms out_diff from=4.55u to=5.55u
if out_rms <= 0
  echo "error: no output level after the step"
  quit 1
end
let out_mean_dbm = 10 * log10(out_rms^2 / 0.05)
echo "code_before_step = $&code_before"
echo "out_mean_dbm = $&out_mean_dbm"
set wr_singlescale
wrdata code_trace.txt v(code)
wrdata flag_trace.txt v(det_hi) v(det_lo)
.endc

.end
