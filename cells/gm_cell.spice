* ------------------------------------------------------------------------------
* gm_cell.spice  switched degenerated Gm cell
* ------------------------------------------------------------------------------
.subckt gm_cell gp gn sp sn en vbn vss

* input pair
* W=150 at 1.5 mA is 10 uA/um, gm/Id near 12.5 at L=0.15
XM1  dp  gp  srcp vss sky130_fd_pr__nfet_01v8 W=150 L=0.15 nf=30 ad=21.8 as=23.2 pd=8.7  ps=19.3
XM2  dn  gn  srcn vss sky130_fd_pr__nfet_01v8 W=150 L=0.15 nf=30 ad=21.8 as=23.2 pd=8.7  ps=19.3

* degeneration
* five 102 ohm strips in parallel give 20 ohm a side, 30 mV at 1.5 mA
* L=0.51 because the generator draws L=0.5 as a body under the 0.35 um minimum
XRp1 srcp tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRp2 srcp tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRp3 srcp tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRp4 srcp tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRp5 srcp tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRn1 srcn tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRn2 srcn tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRn3 srcn tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRn4 srcn tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51
XRn5 srcn tail vss sky130_fd_pr__res_high_po W=5.73 L=0.51

* switched tail
* 132 mirror units of the 5 uA/um bias give 3 mA at the 0.23 V tail drain, 10 % over
* the plain ratio for channel-length modulation; the enable switch drops about 20 mV
XMen tail en  ntail vss sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=20 ad=14.5 as=15.9 pd=5.8  ps=16.4
XMt  ntail vbn vss vss sky130_fd_pr__nfet_01v8 W=660 L=0.5  nf=66 ad=95.7 as=98.6 pd=19.1 ps=39.7

* cascode switches to the summing nodes, crossed so the macro does not invert
* triode at Vgs near 1.3 V, about 10 ohm, so an off cell floats away from sp and sn
XM3  sn  en  dp  vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.1 pd=3.48 ps=14.1
XM4  sp  en  dn  vss sky130_fd_pr__nfet_01v8 W=60 L=0.15 nf=12 ad=8.7 as=10.1 pd=3.48 ps=14.1

.ends gm_cell
