* supply.sp  analog supply current with the clock running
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
* quiet 100 ohm differential source
Rsp inp 0 50
Rsn inn 0 50

* 20 MHz comparator clock with real edges
Vclk clki 0 pulse({vdig} 0 24.95n 100p 100p 24.9n 50n)
Xck  clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
save i(Vdd)
tran 100p 2u 0 1n
* the first 400 ns let the latches and the averaging settle
meas tran supply_avg avg i(Vdd) from=400n to=2u
let current_ma = -1000 * supply_avg
echo "idd_ma = $&current_ma"
.endc

.end
