* ------------------------------------------------------------------------------
* detector.spice  square-law power detector with replica references
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* One path: buffer, squarer, load and averaging
* ------------------------------------------------------------------------------
* The sinks take about three quarters of each buffer side, so the loads carry
* only the rest into the diode at x. The squarer gates then sit about 0.1 V
* over threshold at tt (the diode tracks it over corners), while the loads
* still give a gain near 3.
.subckt detector_path vdd vss gp gn vsk vbp out
* buffer tail, 50 um on the 2 uA/um mirror
Xtail  t   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10
+      ad=7.25 as=8.7 pd=61.6 ps=71.6
* input pair, short and narrow to keep the coupling ratio near 0.8
Xinp   op  gp  t   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinn   on  gn  t   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* sinks, three times the local reference
Xsinkp op  vsk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsinkn on  vsk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
* loads, 8 kohm for a gain near 3 with a pole near 1.3 GHz
Xloadp op  x   vss sky130_fd_pr__res_high_po w=1 l=24.6
Xloadn on  x   vss sky130_fd_pr__res_high_po w=1 l=24.6
* threshold-tracking diode, wide so that it sits near weak inversion
Xdiode x   x   vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+      ad=5.8 as=6.96 pd=46.2 ps=53.16
* squarer pair, L matches the diode
Xsqp   out op  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsqn   out on  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
* squarer load and averaging, 20 kohm with 0.1 pF plus the comparator inputs
Xload  vdd out vss sky130_fd_pr__res_high_po w=1 l=61.3
Xavg   out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends detector_path

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt detector vdd vss inp inn vref vbn vbp vdet vrefh vrefl

* reference string, about 96 kohm
* The taps give 99.6 mV (high) and 58.2 mV (low) across the replica inputs,
* which is a = 0.70 and 0.72 times the threshold peak over sqrt(2), from the
* main path's measured response at 600 MHz. The centre tap sits at 0.36 V to
* keep the pair tails in saturation at 1.62 V.
Xs1    vref hp   vss sky130_fd_pr__res_high_po w=1 l=192.3
Xs2    hp   lp   vss sky130_fd_pr__res_high_po w=1 l=3.98
Xs3    lp   cm   vss sky130_fd_pr__res_high_po w=1 l=6.07
Xs4    cm   ln   vss sky130_fd_pr__res_high_po w=1 l=6.07
Xs5    ln   hn   vss sky130_fd_pr__res_high_po w=1 l=3.98
Xs6    hn   vss  vss sky130_fd_pr__res_high_po w=1 l=75.99

* sink reference
* The sinks copy a PMOS branch of vbp rather than vbn, because the two rails
* of the bias move apart over corners and the loads carry only a difference.
Xskp   vsk  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
Xskn   vsk  vsk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* main path coupling, 20 fF with 87 kohm to the centre tap (2.2 ns at tt)
Xcp    inp  gp   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcn    inn  gn   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xbp    gp   cm   vss sky130_fd_pr__res_high_po w=0.35 l=86.2
Xbn    gn   cm   vss sky130_fd_pr__res_high_po w=0.35 l=86.2

* three identical paths, the pair kept small for the 20 fF coupling
Xmain  vdd vss gp gn vsk vbp vdet  detector_path
Xhigh  vdd vss hp hn vsk vbp vrefh detector_path
Xlow   vdd vss lp ln vsk vbp vrefl detector_path
.ends detector
