* ------------------------------------------------------------------------------
* atten.spice  capacitive input attenuator, four taps a side
* ------------------------------------------------------------------------------
.subckt atten inp inn vbg g0p g0n g1p g1n g2p g2n g3p g3n vss

* Every tap capacitor is a multiple of one 2.2 um MIM unit (11 fF), and MIM is
* over 80 % of each shunt at taps 1 to 3, so the ratios hold when the gate
* capacitance and the MIM move apart over corners. The on cell's gate counts as
* 17.2 units of shunt, its small-signal value at 600 MHz.
* The kit's MIM scales its value by m only, and its mismatch by mult, so both
* are given.

* tap 0, 0 dB
XC0p  inp g0p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=172 m=172
XC0n  inn g0n sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=172 m=172

* tap 1, -12.8 dB
XC1p  inp g1p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=23 m=23
XC1n  inn g1n sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=23 m=23
XS1p  g1p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=70 m=70
XS1n  g1n vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=70 m=70

* tap 2, -25.6 dB
XC2p  inp g2p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=5 m=5
XC2n  inn g2n sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=5 m=5
XS2p  g2p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=82 m=82
XS2n  g2n vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=82 m=82

* tap 3, -38.4 dB
XC3p  inp g3p sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=1 m=1
XC3n  inn g3n sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=1 m=1
XS3p  g3p vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=73 m=73
XS3n  g3n vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=73 m=73

* gate bias
* 20 kohm puts the coupling corner near 4 MHz and its noise far below band
XR0p  vbg g0p vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR0n  vbg g0n vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR1p  vbg g1p vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR1n  vbg g1n vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR2p  vbg g2p vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR2n  vbg g2n vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR3p  vbg g3p vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XR3n  vbg g3n vss sky130_fd_pr__res_high_po W=0.35 L=19.3

.ends atten
