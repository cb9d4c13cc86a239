* threshold_estimate.sp  threshold errors from the squarer outputs alone
* ------------------------------------------------------------------------------
* Run with ngspice after a corner's kit header and cells, one seed a sample.
* A group is made quiet by a large mult on its devices in a copy of the cells.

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
Vsp   tonep 0 dc {v_cm} sin({v_cm} {amp/2} {f_rf})
Vsn   tonen 0 dc {v_cm} sin({v_cm} {-amp/2} {f_rf})
Rsp   tonep inp 300
Rsn   tonen inn 300
Cmp   inp   0 300f
Cmn   inn   0 300f

* clock as in the thresholds bench, one zero and one measure half period
Vclk  clki 0 pulse({vdig} 0 24.95n 100p 100p 24.9n 50n)
Xck   clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xbias vdd 0 vbn vbp vbg vcas vref vtail bias
Xdet  vdd 0 inp inn vbn vtail vref clk az azb ahi bhi alo blo clk_logic detector

* comparator inputs in the measure phase
Cahi  ahi   0 16f
Cbhi  bhi   0 16f
Calo  alo   0 16f
Cblo  blo   0 16f

.control
set num_threads=1
save inp inn ahi bhi alo blo

* ------------------------------------------------------------------------------
* Pin level per source volt in the measure phase
* ------------------------------------------------------------------------------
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
* Change of A - B at the nominal threshold and 0.25 dB above it
* ------------------------------------------------------------------------------
* Each reading is averaged over the last RF period before the edge that ends
* its half period.
let vpk_nominal = vector(2)
let vpk_nominal[0] = 0.2
let vpk_nominal[1] = 0.115
let change = vector(4)
let broken = 0
let which = 0
while which < 2
  let level = 0
  while level < 2
    let vpk = vpk_nominal[which] * 10^(0.25 * level / 20)
    let amp_src = vpk / gain_pins
    alterparam amp = $&amp_src
    reset
    tran 20p 50n
    let t_last = time[length(time) - 1]
    set end_text = "$&t_last"
    if which = 0
      let pair_diff = v(ahi) - v(bhi)
    else
      let pair_diff = v(alo) - v(blo)
    end
    meas tran diff_zero avg pair_diff from=23.2n to=24.8667n
    meas tran diff_measure avg pair_diff from=48.2n to=49.8667n
    let diff_change = diff_measure - diff_zero
    set change_text = "$&diff_change"
    setplot const
    destroy all
    if $end_text < 49.9e-9
      let broken = 1
    end
    let change[2 * which + level] = $change_text
    let level = level + 1
  end
  let which = which + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The zero of the change is interpolated in power between the two levels.
let step = 10^(0.025) - 1
let high_ratio = 1 - change[0] * step / (change[1] - change[0])
let low_ratio  = 1 - change[2] * step / (change[3] - change[2])
if broken = 0
  let high_err = 10 * log10(high_ratio)
  let low_err  = 10 * log10(low_ratio)
  let high_change_mv = 1000 * change[0]
  let low_change_mv  = 1000 * change[2]
  echo "high_est_db = $&high_err"
  echo "low_est_db = $&low_err"
  echo "high_change_mv = $&high_change_mv"
  echo "low_change_mv = $&low_change_mv"
else
  echo "a transient stopped early, no figures"
end
.endc
.end
