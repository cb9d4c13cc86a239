* thresholds.sp  detector thresholds by bisection of the tone level
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf   = 600meg
.param v_cm   = 1.5
.param amp    = 0.1

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdig  vdig  0 {vdig}
Vrefs vrefs 0 1.2
Rref  vrefs vref 1k

* tone at the VGA output common mode, 300 ohm and 300 fF a side
Vsp   tonep 0 dc {v_cm} sin({v_cm} {amp/2} {f_rf}) ac 0.5
Vsn   tonen 0 dc {v_cm} sin({v_cm} {-amp/2} {f_rf}) ac -0.5
Rsp   tonep inp 300
Rsn   tonen inn 300
Cmp   inp   0 300f
Cmn   inn   0 300f

* 20 MHz clock after the kit inverter. clk is low from the operating point,
* so path B reads the tone and path A its taps for one zero half period, the
* paths swap at the rising edge at 25 ns, and the comparators decide at the
* falling edge at 50 ns.
Vclk  clki 0 pulse({vdig} 0 24.95n 100p 100p 24.9n 50n)
Xck   clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xbias vdd 0 vbn vbp vbg vcas vref vtail bias
Xdet  vdd 0 inp inn vbn vtail vref clk az azb ahi bhi alo blo detector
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

* ------------------------------------------------------------------------------
* Pin level per source volt in the measure phase
* ------------------------------------------------------------------------------
* Taken from a transient over the last two periods before the decision, at
* the tone frequency and with both paths running, because an AC run at the
* operating point sees the zero phase only.
save inp inn det_hi det_lo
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
* Bisection of both thresholds
* ------------------------------------------------------------------------------
* Levels are dB about the nominal differential peak at the pins (200 mV high,
* 115 mV low). Seven halvings of the 8 dB bracket leave 0.0625 dB. The
* bookkeeping lives in the const plot because every transient plot is destroyed.
let vpk_high = 0.2
let vpk_low  = 0.115
let result   = vector(2)
let broken   = 0
let which    = 0
while which < 2
  let lo = -4
  let hi = 4
  let lo_moved = 0
  let hi_moved = 0
  let step = 0
  while step < 7
    let mid = (lo + hi) / 2
    if which = 0
      let vpk = vpk_high * 10^(mid / 20)
    else
      let vpk = vpk_low * 10^(mid / 20)
    end
    let amp_src = vpk / gain_pins
    alterparam amp = $&amp_src
    reset
    tran 20p 56n 40n
    let t_last = time[length(time) - 1]
    set end_text = "$&t_last"
    meas tran read_hi find v(det_hi) at=55n
    meas tran read_lo find v(det_lo) at=55n
    set hi_text = "$&read_hi"
    set lo_text = "$&read_lo"
    setplot const
    destroy all
    if $end_text < 55.9e-9
      let broken = 1
    end
    let flag_hi = $hi_text
    let flag_lo = $lo_text
    let above = 0
    if which = 0
      if flag_hi > 0.9
        let above = 1
      end
    else
      if flag_lo < 0.9
        let above = 1
      end
    end
    if above = 1
      let hi = mid
      let hi_moved = 1
    else
      let lo = mid
      let lo_moved = 1
    end
    let step = step + 1
  end
  let found = (lo + hi) / 2
  if hi_moved = 0
    let found = 4
  end
  if lo_moved = 0
    let found = -4
  end
  let result[which] = found
  let which = which + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A transient that stopped early leaves the figures unprinted, so the row fails.
let high_err = result[0]
let low_err  = result[1]
let window   = 20 * log10(vpk_high / vpk_low) + high_err - low_err
if broken = 0
  echo "high_err_db = $&high_err"
  echo "low_err_db = $&low_err"
  echo "window_db = $&window"
  let high_vpk = vpk_high * 10^(high_err / 20)
  let low_vpk  = vpk_low * 10^(low_err / 20)
  echo "high_vpk = $&high_vpk"
  echo "low_vpk = $&low_vpk"
else
  echo "a transient stopped early, no figures"
end
.endc
.end
