* ------------------------------------------------------------------------------
* loop_harness.inc  supplies, clock, logic and macro of the loop decks
* ------------------------------------------------------------------------------
.include cells/rfvga.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdig vdig 0 {vdig}
Vref vrefs 0 1.2
Rref vrefs vref 1k

* 20 MHz clock, rising edges at 25 ns + n x 50 ns after the kit inverter
Vclk clki 0 pulse({vdig} 0 24.95n 100p 100p 24.9n 50n)
Xck  clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* Reset falls at 1 ns rather than at zero, because the cosimulated logic sees
* only an edge and would hold code 0 until the first clock. It is released
* after two clocks. rssi2 is held low, and each deck drives rssi1.
Vrst rst_n 0 pwl(0 {vdig} 1n {vdig} 1.1n 0 90n 0 90.1n {vdig})
Vrs2 rssi2 0 0

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The logic runs on the macro's clk_logic, taken at the logic's clock root
* behind its route. clk itself stays in digital form for the decks' own
* sources that decide at its falling edge.
Rwck clk_logic wck 300
Cwck wck 0 20f
Xlck wck 0 0 vdig vdig nck sky130_fd_sc_hd__clkbuf_16
Aclk   [clk] [d_clk] to_digital
Aflags [wck rst_n det_hi det_lo rssi1 rssi2] [d_clk_logic d_rst_n d_hi d_lo d_rs1 d_rs2] to_digital
Alogic [d_clk_logic d_rst_n d_hi d_lo d_rs1 d_rs2]
+      [d_c4 d_c3 d_c2 d_c1 d_c0 d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1] agc
Acode  [d_c4 d_c3 d_c2 d_c1 d_c0] [k4 k3 k2 k1 k0] to_analog
Apins  [d_cs3 d_cs2 d_cs1 d_cs0 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1]
+      [c3i c2i c1i c0i f7i f6i f5i f4i f3i f2i f1i] to_analog

* The comparator outputs are read 100 ps after they cross half supply and the
* logic answers 300 ps after the edge of clk_logic, so the code changes early
* in the zero phase.
.model to_digital adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=100p fall_delay=100p
.model agc        d_cosim    simulation="$ROOT/build/cosim/agc_cosim.so" delay=300p
.model to_analog  dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

* code pins through kit buffers on vdig
Xbc0 c0i 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_2
Xbc1 c1i 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_2
Xbc2 c2i 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_2
Xbc3 c3i 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_2
Xbf1 f1i 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_2
Xbf2 f2i 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_2
Xbf3 f3i 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_2
Xbf4 f4i 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_2
Xbf5 f5i 0 0 vdig vdig f5 sky130_fd_sc_hd__buf_2
Xbf6 f6i 0 0 vdig vdig f6 sky130_fd_sc_hd__buf_2
Xbf7 f7i 0 0 vdig vdig f7 sky130_fd_sc_hd__buf_2

* code for the trace
Bcode code 0 V = (16 * v(k4) + 8 * v(k3) + 4 * v(k2) + 2 * v(k1) + v(k0)) / {vdig}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut vdd 0 inp inn outp outn c0 c1 c2 c3 f1 f2 f3 f4 f5 f6 f7 clk vref
+    det_hi det_lo clk_logic rfvga

* mixer load
Clp outp 0 300f
Cln outn 0 300f

