* gain_sweep.sp  gain against code at 600 MHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code  = 31

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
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
.control
set num_threads=1
let gain = vector(32)
let load = vector(32)
let index = 0
while index < 32
  alterparam code = $&index
  reset
  ac lin 1 600meg 600meg
  let gain[index] = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let load[index] = imag(-i(Vsp) / v(inp)) / (2 * pi * 600e6)
  let index = index + 1
end

* steps and figures
let step_low = 100
let step_high = -100
let index = 0
while index < 32
  let value = gain[index]
  echo "gain_db_c$&index = $&value"
  if index > 0
    let step = gain[index] - gain[index - 1]
    if step < step_low
      let step_low = step
    end
    if step > step_high
      let step_high = step
    end
  end
  let index = index + 1
end
echo "step_min_db = $&step_low"
echo "step_max_db = $&step_high"

* input load a side, largest over the codes
let load_pf = 1e12 * vecmax(load)
echo "input_load_pf = $&load_pf"
.endc

.end
