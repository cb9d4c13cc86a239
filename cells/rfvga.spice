* ------------------------------------------------------------------------------
* rfvga.spice  top of the RF VGA macro
* ------------------------------------------------------------------------------
.subckt rfvga vdd vss inp inn outp outn csel0 csel1 csel2 csel3
+ fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 clk vref det_hi det_lo clk_logic

* bias
Xbias vdd vss vbn vbp vbg vcas vref vtail bias

* signal path
Xatten inp inn vbg g0p g0n g1p g1n g2p g2n g3p g3n vss atten
Xcore  g0p g0n g1p g1n g2p g2n g3p g3n outp outn csel0 csel1 csel2 csel3
+      fsel1 fsel2 fsel3 fsel4 fsel5 fsel6 fsel7 vtail vcas vdd vss vga_core

* power detector and comparators
* Each comparator takes one squarer of path A and the matching one of path B,
* so every comparator input carries one squarer output and the same load.
Xdet   vdd vss outp outn vbn vtail vref clk az azb ahi bhi alo blo clk_logic detector
Xcmphi vdd vss bhi ahi clk az azb vbn vbp det_hi comparator
Xcmplo vdd vss alo blo clk az azb vbn vbp det_lo comparator

* estimated wire loads
* tap routes 15 fF, output routes to the pins 20 fF, bias rails 50 fF, zero
* phase lines to the two comparators 30 fF
Cw_g0p g0p vss 15f
Cw_g0n g0n vss 15f
Cw_g1p g1p vss 15f
Cw_g1n g1n vss 15f
Cw_g2p g2p vss 15f
Cw_g2n g2n vss 15f
Cw_g3p g3p vss 15f
Cw_g3n g3n vss 15f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_vbn vbn vss 50f
Cw_vtail vtail vss 50f
Cw_vcas vcas vss 50f
Cw_az   az   vss 30f
Cw_azb  azb  vss 30f

.ends rfvga
