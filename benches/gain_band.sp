* gain_band.sp  maximum-code gain over the band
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
ac lin 41 470meg 862meg
let gain = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let lowest = vecmin(gain)
echo "gain_min_db = $&lowest"
.endc

.end
