* noise.sp  noise figure at maximum code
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
* One source feeds both sides through a bench balun, so .noise refers the
* output noise to a single generator behind the two 50 ohm resistors.
Vs   src 0 dc 0 ac 1
Esp  srcp mid src 0 0.5
Esn  mid srcn src 0 0.5
Vmid mid 0 0
Rsp srcp inp 50
Rsn srcn inn 50

* comparator clock held low
Vclk clki 0 0
Xck clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* simulation temperature, for the source's own noise
Btemp tsim 0 V=temper

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* default sparse solver, KLU gives wrong .noise results
op
let kelvin = v(tsim) + 273.15
noise v(outp, outn) Vs lin 41 470meg 862meg
setplot noise1
* the source resistors sit at the simulation temperature
let factor = 10 * log10(inoise_spectrum^2 / (4 * 1.380649e-23 * op1.kelvin * 100))
let highest = vecmax(factor)
echo "nf_max_db = $&highest"

* curve for the datasheet
set wr_singlescale
wrdata nf_band.txt factor
.endc

.end
