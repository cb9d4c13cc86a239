* thresholds.sp  detector thresholds from comparator decisions on a level grid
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

* ------------------------------------------------------------------------------
* Pin level per source volt in the measure phase
* ------------------------------------------------------------------------------
* Taken from a transient over the last two periods before the decision, at
* the tone frequency and with both paths running, because an AC run at the
* operating point sees the zero phase only. The tone is set by altering both
* sources, so no run needs a reset of the circuit.
save inp inn det_hi det_lo
let tone = @vsp[sin]
let tone_cm = tone[0]
let tone_f = tone[2]
let pin_src = 0.1
let half_p = pin_src / 2
let half_n = -half_p
alter @vsp[sin] = [ $&tone_cm $&half_p $&tone_f ]
alter @vsn[sin] = [ $&tone_cm $&half_n $&tone_f ]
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
* Search of both thresholds
* ------------------------------------------------------------------------------
* Levels are dB about the nominal differential peak at the pins (200 mV high,
* 115 mV low), on 0.125 dB steps over an 8 dB bracket. Every reading is a
* comparator decision at a step edge, and the figure is the middle of the step
* where the decision changes, as after six halvings of the bracket. The preamp
* gate difference just before the decision is nearly linear in power, so it
* places each run after the first two (0 dB and 0.5 dB towards the change) at
* the step edge nearest its interpolated zero. A run is placed by halving
* instead when the last two runs have not halved the range. The bookkeeping
* lives in the const plot because every transient plot is destroyed.
save inp inn det_hi det_lo xhi.gp xhi.gn xlo.gp xlo.gn
let vpk_high = 0.2
let vpk_low  = 0.115
let result   = vector(2)
let broken   = 0
let runs     = 0
let which    = 0
while which < 2
  let lo = 0
  let hi = 64
  let lo_moved = 0
  let hi_moved = 0
  let lo_x = 0
  let hi_x = 0
  let last_k = 0
  let last_x = 0
  let prev_k = 0
  let prev_x = 0
  let width_before = 128
  let width_last = 64
  let tries = 0
  let edge = 32
  while hi - lo > 1 & tries < 16
    let level = edge / 8 - 4
    if which = 0
      let vpk = vpk_high * 10^(level / 20)
    else
      let vpk = vpk_low * 10^(level / 20)
    end
    let half_p = vpk / gain_pins / 2
    let half_n = -half_p
    alter @vsp[sin] = [ $&tone_cm $&half_p $&tone_f ]
    alter @vsn[sin] = [ $&tone_cm $&half_n $&tone_f ]

    * The flags settle within 0.6 ns of the falling edge at ss_cold, so each run
    * stops 2 ns after it.
    tran 20p 52n 40n
    let t_last = time[length(time) - 1]
    set end_text = "$&t_last"
    meas tran read_hi find v(det_hi) at=51.5n
    meas tran read_lo find v(det_lo) at=51.5n
    let gate_hi = v(xhi.gp) - v(xhi.gn)
    let gate_lo = v(xlo.gp) - v(xlo.gn)
    meas tran pre_hi find gate_hi at=49.9n
    meas tran pre_lo find gate_lo at=49.9n
    set hi_text = "$&read_hi"
    set lo_text = "$&read_lo"
    set pre_hi_text = "$&pre_hi"
    set pre_lo_text = "$&pre_lo"
    setplot const
    destroy all
    if $end_text < 51.9e-9
      let broken = 1
    end
    let flag_hi = $hi_text
    let flag_lo = $lo_text
    let above = 0
    if which = 0
      let gate = $pre_hi_text
      if flag_hi > 0.9
        let above = 1
      end
    else
      let gate = $pre_lo_text
      if flag_lo < 0.9
        let above = 1
      end
    end
    if above = 1
      let hi = edge
      let hi_moved = 1
      let hi_x = gate
    else
      let lo = edge
      let lo_moved = 1
      let lo_x = gate
    end
    let prev_k = last_k
    let prev_x = last_x
    let last_k = edge
    let last_x = gate
    let tries = tries + 1
    let runs = runs + 1

    * next step edge
    if tries = 1
      if above = 1
        let edge = edge - 4
      else
        let edge = edge + 4
      end
    else
      let ka = prev_k
      let xa = prev_x
      let kb = last_k
      let xb = last_x
      if lo_moved = 1 & hi_moved = 1
        let ka = lo
        let xa = lo_x
        let kb = hi
        let xb = hi_x
      end
      let halve = 0
      if abs(xb - xa) < 1e-9
        let halve = 1
      else
        let pa = 10^((ka / 8 - 4) / 10)
        let pb = 10^((kb / 8 - 4) / 10)
        let pc = pa - xa * (pb - pa) / (xb - xa)
        if pc > 0
          let edge = floor((10 * log10(pc) + 4) * 8 + 0.5)
        else
          let edge = lo + 1
        end
      end
      if (hi - lo) * 2 > width_before
        let halve = 1
      end
      if halve = 1
        let edge = floor((lo + hi) / 2)
      end
      if edge < lo + 1
        let edge = lo + 1
      end
      if edge > hi - 1
        let edge = hi - 1
      end
    end
    let width_before = width_last
    let width_last = hi - lo
  end
  if hi - lo > 1
    let broken = 1
  end
  let found = (lo + hi) / 16 - 4
  if hi_moved = 0
    let found = 4
  end
  if lo_moved = 0
    let found = -4
  end
  let result[which] = found
  let which = which + 1
end
echo "search took $&runs runs"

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
