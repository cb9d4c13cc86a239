* ------------------------------------------------------------------------------
* static_harness.inc  supplies, code pins and macro of the fixed-code decks
* ------------------------------------------------------------------------------
.include cells/rfvga.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdig vdig 0 {vdig}
Vref vrefs 0 1.2
Rref vrefs vref 1k

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The deck sets the gain code in the parameter code.
.param coarse = {floor(code/8)}
.param fine   = {code - 8*coarse}

* kit buffers on vdig
Vc0 c0i 0 {(coarse == 0) * vdig}
Vc1 c1i 0 {(coarse == 1) * vdig}
Vc2 c2i 0 {(coarse == 2) * vdig}
Vc3 c3i 0 {(coarse == 3) * vdig}
Vf1 f1i 0 {(fine >= 1) * vdig}
Vf2 f2i 0 {(fine >= 2) * vdig}
Vf3 f3i 0 {(fine >= 3) * vdig}
Vf4 f4i 0 {(fine >= 4) * vdig}
Vf5 f5i 0 {(fine >= 5) * vdig}
Vf6 f6i 0 {(fine >= 6) * vdig}
Vf7 f7i 0 {(fine >= 7) * vdig}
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

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut vdd 0 inp inn outp outn c0 c1 c2 c3 f1 f2 f3 f4 f5 f6 f7 clk vref
+    det_hi det_lo clk_logic rfvga

* mixer load
Clp outp 0 300f
Cln outn 0 300f
