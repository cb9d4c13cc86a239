* ------------------------------------------------------------------------------
* vga_core.spice  four Gm cells into the splitting array
* ------------------------------------------------------------------------------
.subckt vga_core g0p g0n g1p g1n g2p g2n g3p g3n outp outn c0 c1 c2 c3
+ f1 f2 f3 f4 f5 f6 f7 vbn vcas vdd vss

* coarse cells, tap k feeds cell k
Xgm0 g0p g0n sp sn c3 vbn vss gm_cell
Xgm1 g1p g1n sp sn c2 vbn vss gm_cell
Xgm2 g2p g2n sp sn c1 vbn vss gm_cell
Xgm3 g3p g3n sp sn c0 vbn vss gm_cell

* fine steps and loads
Xsplit sp sn outp outn f1 f2 f3 f4 f5 f6 f7 vcas vdd vss split_array

.ends vga_core
