* two_tone_max.sp  two-tone intercept at maximum gain
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code  = 31
.param level = -30
.param volts = {sqrt(0.1 * 10^(level / 10))}

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/static_harness.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* two equal tones, level in dBm a tone, 50 ohm a side
Vsp1 srcp mp sin(0 {volts / 2} 600meg)
Vsp2 mp   0  sin(0 {volts / 2} 625meg)
Vsn1 srcn mn sin(0 {-volts / 2} 600meg)
Vsn2 mn   0  sin(0 {-volts / 2} 625meg)
Rsp  srcp inp 50
Rsn  srcn inn 50

* comparator clock held low
Vclk clki 0 0
Xck clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale

* 20 ns to settle, then one 40 ns period of the 25 MHz tone grid
* the lower level first, then 5 dB up for the slope
alterparam level = -30
reset
tran 5p 60n 20n 5p
linearize v(outp) v(outn) v(inp) v(inn)
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
wrdata two_tone_low.txt out_diff in_diff

alterparam level = -25
reset
tran 5p 60n 20n 5p
linearize v(outp) v(outn) v(inp) v(inn)
let out_diff = v(outp) - v(outn)
let in_diff = v(inp) - v(inn)
wrdata two_tone_high.txt out_diff in_diff
.endc

.end
