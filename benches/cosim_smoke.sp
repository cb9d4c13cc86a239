cosim_smoke  agc_ctrl library loads and steps in d_cosim

* ------------------------------------------------------------------------------
* cosim_smoke.sp  agc_ctrl library load and step check
* ------------------------------------------------------------------------------

.param vdig = 1.8

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* rising clock edges at 25 ns + n x 50 ns, flags change on falling edges
* The registers start at zero in d_cosim, so rst_n falls at 1 ns to show the
* asynchronous reset ahead of the first clock edge.
vclk   clk    0      pulse(0 {vdig} 24.95n 100p 100p 24.9n 50n)
vrst   rst_n  0      pwl(0 {vdig} 1n {vdig} 1.1n 0 60n 0 60.1n {vdig})
vhi    det_hi 0      pwl(0 0 500n 0 500.1n {vdig} 2.1u {vdig} 2.1001u 0)
vlo    det_lo 0      0
vrs1   rssi1  0      0
vrs2   rssi2  0      0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
ain    [clk rst_n det_hi det_lo rssi1 rssi2] [d_clk d_rst_n d_hi d_lo d_rs1 d_rs2] to_digital
alogic [d_clk d_rst_n d_hi d_lo d_rs1 d_rs2]
+      [d_c4 d_c3 d_c2 d_c1 d_c0 d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1] agc
aout   [d_c4 d_c3 d_c2 d_c1 d_c0 d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1]
+      [c4 c3 c2 c1 c0 cs3 cs2 cs1 cs0 f7 f6 f5 f4 f3 f2 f1] to_analog

.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=10p fall_delay=10p
.model agc        d_cosim    simulation="$ROOT/build/cosim/agc_cosim.so" delay=300p
.model to_analog  dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Observation
* ------------------------------------------------------------------------------
bcode  code 0 v = (16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdig}
bcsel  csel 0 v = (8*v(cs3) + 4*v(cs2) + 2*v(cs1) + v(cs0)) / {vdig}
bfsel  fsel 0 v = (64*v(f7) + 32*v(f6) + 16*v(f5) + 8*v(f4) + 4*v(f3) + 2*v(f2) + v(f1)) / {vdig}

.control
set num_threads=1
tran 1n 3u
meas tran code_async    find v(code) at=10n
meas tran code_reset    find v(code) at=400n
meas tran csel_reset    find v(csel) at=400n
meas tran fsel_reset    find v(fsel) at=400n
meas tran first_step    when v(code)=30.5 fall=1
let first_step_ns = first_step * 1e9
print first_step_ns
meas tran code_end      find v(code) at=2.9u
meas tran csel_end      find v(csel) at=2.9u
meas tran fsel_end      find v(fsel) at=2.9u
.endc

.end
