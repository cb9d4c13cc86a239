* detector_swing.sp  sampled detector swing and common-mode step recovery
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
* Gear integration, because at ff_hot the det_lo latch resolves an input held
* at its own threshold and the trapezoidal run stopped on that edge.
.option method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf   = 600meg
.param amp    = 0
.param v_high = 1.68
.param v_low  = 1.35
.param t_down = 154n
.param t_up   = 304n
.param t_edge = 1n

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdig  vdig  0 {vdig}
Vrefs vrefs 0 1.2
Rref  vrefs vref 1k

* The common mode falls by 0.33 V 4 ns after the falling edge at 150 ns and
* returns 4 ns after the one at 300 ns, where clk_logic changes the gain code
* early in the zero phase (3.4 ns at tt, 2.3 to 5.0 ns over the corners).
Vcm   cm    0 pwl(0 {v_high} {t_down} {v_high} {t_down + t_edge} {v_low}
+                 {t_up} {v_low} {t_up + t_edge} {v_high})
Vsp   tonep cm sin(0 {amp/2} {f_rf}) ac 0.5
Vsn   tonen cm sin(0 {-amp/2} {f_rf}) ac -0.5
Rsp   tonep inp 300
Rsn   tonen inn 300
Cmp   inp   0 300f
Cmn   inn   0 300f

* 20 MHz clock after the kit inverter, low (zero phase) from the operating
* point, rising edges at 25 ns + n x 50 ns and falling edges at n x 50 ns
Vclk  clki 0 pulse({vdig} 0 24.95n 100p 100p 24.9n 50n)
Xck   clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xbias vdd 0 vbn vbp vbg vcas vref vtail bias
Xdet  vdd 0 inp inn vbn vtail vref clk az azb ahi bhi alo blo clk_logic detector
Xhi   vdd 0 bhi ahi clk az azb vbn vbp det_hi comparator
Xlo   vdd 0 alo blo clk az azb vbn vbp det_lo comparator

* logic inputs as loads, each through an estimated route
* The route also keeps the transient from stalling at a clock edge, which it
* did with the inverter gate right on the latch output.
Rwhi  det_hi whi 200
Cwhi  whi    0   5f
Xlhi  whi    0 0 vdig vdig nhi sky130_fd_sc_hd__inv_1
Rwlo  det_lo wlo 200
Cwlo  wlo    0   5f
Xllo  wlo    0 0 vdig vdig nlo sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save inp inn xlo.gp

* ------------------------------------------------------------------------------
* Pin level per source volt in the measure phase
* ------------------------------------------------------------------------------
* Taken from a transient as in the thresholds bench
let pin_src = 0.1
alterparam amp = $&pin_src
reset
tran 20p 50n 45n
let pin_diff = v(inp) - v(inn)
meas tran pin_top max pin_diff from=45.6n to=49.8667n
meas tran pin_bottom min pin_diff from=45.6n to=49.8667n
let pin_gain = (pin_top - pin_bottom) / 2 / 0.1
set gain_text = "$&pin_gain"
setplot const
let gain_pins = $gain_text
destroy all

* ------------------------------------------------------------------------------
* Zero input
* ------------------------------------------------------------------------------
alterparam amp = 0
reset
* Each reading is the path A side of the low comparator's preamp gate,
* averaged over the last RF period before a falling edge, where the StrongARM
* samples. Path A reads the RF in the measure phase.
tran 20p 102n 40n
let t_last = time[length(time) - 1]
set idle_end = "$&t_last"
meas tran idle_level avg v(xlo.gp) from=98.2n to=99.8667n
set idle_text = "$&idle_level"
setplot const
destroy all
let idle = $idle_text

* ------------------------------------------------------------------------------
* Low threshold and common-mode step
* ------------------------------------------------------------------------------
* The first decision after the step falls 46 ns later, and the first one the
* logic uses after a coarse change, one clock on, 96 ns later. Final readings
* are taken 146 ns after the step. The transient runs at 10 ps, because at
* 20 ps it stopped with a time step too small at the first rising edge after
* the common-mode step.
let amp_low = 0.115 / gain_pins
alterparam amp = $&amp_low
reset
tran 10p 452n 40n
let t_last = time[length(time) - 1]
set step_end = "$&t_last"
meas tran low_level  avg v(xlo.gp) from=98.2n  to=99.8667n
meas tran fall_25ns  avg v(xlo.gp) from=198.2n to=199.8667n
meas tran fall_75ns  avg v(xlo.gp) from=248.2n to=249.8667n
meas tran fall_final avg v(xlo.gp) from=298.2n to=299.8667n
meas tran rise_25ns  avg v(xlo.gp) from=348.2n to=349.8667n
meas tran rise_75ns  avg v(xlo.gp) from=398.2n to=399.8667n
meas tran rise_final avg v(xlo.gp) from=448.2n to=449.8667n
set low_text     = "$&low_level"
set fall_text    = "$&fall_25ns"
set fall_75_text = "$&fall_75ns"
set fall_f_text  = "$&fall_final"
set rise_text    = "$&rise_25ns"
set rise_75_text = "$&rise_75ns"
set rise_f_text  = "$&rise_final"
setplot const
destroy all

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The sampled gate falls with power, so a reading in dB is the ratio of the
* drops from the zero-input level.
let swing      = 1000 * (idle - $low_text)
let fall_error = 10 * log10((idle - $fall_text) / (idle - $fall_f_text))
let rise_error = 10 * log10((idle - $rise_text) / (idle - $rise_f_text))
let cm_error   = fall_error
if abs(rise_error) > abs(fall_error)
  let cm_error = rise_error
end
let fall_late  = 10 * log10((idle - $fall_75_text) / (idle - $fall_f_text))
let rise_late  = 10 * log10((idle - $rise_75_text) / (idle - $rise_f_text))
let cm_late    = fall_late
if abs(rise_late) > abs(fall_late)
  let cm_late = rise_late
end
echo "fall error at the first decision after the step: $&fall_error dB"
echo "rise error at the first decision after the step: $&rise_error dB"
echo "fall error at the first decision the logic uses: $&fall_late dB"
echo "rise error at the first decision the logic uses: $&rise_late dB"
* A transient that stopped early leaves the figures unprinted.
if $idle_end < 101.9e-9
  echo "zero-input transient stopped early, no figures"
else
  if $step_end < 451.9e-9
    echo "step transient stopped early, no figures"
  else
    echo "swing_gate_mv = $&swing"
    echo "cm_step_err_db = $&cm_error"
    echo "cm_step_err75_db = $&cm_late"
  end
end
.endc
.end
