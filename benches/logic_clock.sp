* logic_clock.sp  logic clock edge and flag settling after the falling edge
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param f_rf   = 600meg
.param v_cm   = 1.5
.param amp    = 0.5
.param t_on   = 100n
.param t_off  = 200n
.param t_edge = 1n

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdig  vdig  0 {vdig}
Vrefs vrefs 0 1.2
Rref  vrefs vref 1k

* A tone about 7 dB over the high threshold is switched on at the falling edge
* at 100 ns and off at the one at 200 ns, so both flags change after the
* decisions at 150 and 250 ns.
Venv  envelope 0 pwl(0 0 {t_on} 0 {t_on + t_edge} 1 {t_off} 1 {t_off + t_edge} 0)
Bsp   tonep 0 V = {v_cm} + 0.5 * {amp} * v(envelope) * sin(2 * pi * {f_rf} * time)
Bsn   tonen 0 V = {v_cm} - 0.5 * {amp} * v(envelope) * sin(2 * pi * {f_rf} * time)
Rsp   tonep inp 300
Rsn   tonen inn 300
Cmp   inp   0 300f
Cmn   inn   0 300f

* 20 MHz clock after the kit inverter, falling edges at n x 50 ns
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
Rwhi  det_hi whi 200
Cwhi  whi    0   5f
Xlhi  whi    0 0 vdig vdig nhi sky130_fd_sc_hd__inv_1
Rwlo  det_lo wlo 200
Cwlo  wlo    0   5f
Xllo  wlo    0 0 vdig vdig nlo sky130_fd_sc_hd__inv_1

* clock root of the logic behind a longer route
Rwck  clk_logic wck 300
Cwck  wck    0   20f
Xlck  wck    0 0 vdig vdig nck sky130_fd_sc_hd__clkbuf_16

.control
set num_threads=1
save clk az wck whi wlo vdig
tran 20p 270n

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------
* Every time is taken where the signal crosses half the logic supply, at the
* logic's own pins.
meas tran vdig_level find v(vdig) at=1n
let half = vdig_level / 2
meas tran fall_on  when v(clk)=$&half fall=1 td=140n
meas tran fall_off when v(clk)=$&half fall=1 td=240n
meas tran az_on    when v(az)=$&half  rise=1 td=140n
meas tran ck_on    when v(wck)=$&half rise=1 td=140n
meas tran ck_off   when v(wck)=$&half rise=1 td=240n
meas tran hi_up    when v(whi)=$&half rise=1 td=140n
meas tran lo_down  when v(wlo)=$&half fall=1 td=140n
meas tran hi_down  when v(whi)=$&half fall=1 td=240n
meas tran lo_up    when v(wlo)=$&half rise=1 td=240n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let zero_delay = (az_on - fall_on) * 1e9
let delays     = vector(2)
let delays[0]  = (ck_on - fall_on) * 1e9
let delays[1]  = (ck_off - fall_off) * 1e9
let settles    = vector(4)
let settles[0] = (hi_up - fall_on) * 1e9
let settles[1] = (lo_down - fall_on) * 1e9
let settles[2] = (hi_down - fall_off) * 1e9
let settles[3] = (lo_up - fall_off) * 1e9
let delay      = vecmin(delays)
let settle     = vecmax(settles)
let lead       = delay - settle
echo "zero_phase_delay_ns = $&zero_delay"
echo "clk_logic_delay_ns = $&delay"
echo "flag_settle_ns = $&settle"
echo "clk_logic_lead_ns = $&lead"
.endc
.end
