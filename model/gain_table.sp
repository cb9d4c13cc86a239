* gain_table.sp  gain of every code over the band, for the model
* ------------------------------------------------------------------------------

.param code = 31
.include benches/static_harness.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 100 ohm differential source
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50

* comparator clock held low
Vclk clki 0 0
Xck clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* 2 MHz apart from 470 to 862 MHz, so 600 MHz is point 65 and 862 MHz point 196
.control
set num_threads=1
option numdgt=7
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac lin 197 470meg 862meg
  let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let low  = gain[0]
  let mid  = gain[65]
  let high = gain[196]
  echo "transistor_gain $&index 470 $&low"
  echo "transistor_gain $&index 600 $&mid"
  echo "transistor_gain $&index 862 $&high"
  destroy all
  let index = index + 1
end
.endc

.end
