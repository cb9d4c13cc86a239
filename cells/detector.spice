* ------------------------------------------------------------------------------
* detector.spice  auto-zeroed square-law detector with replica references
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
* sinks, three times the local reference, each on 4.9 kohm of poly
* The degeneration cuts the sink mismatch, which reaches a replica's squarer
* as an offset, by about three.
Xsinkp op  vsk dkp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsinkn on  vsk dkn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdkp   dkp vss vss sky130_fd_pr__res_high_po w=1 l=14
Xdkn   dkn vss vss sky130_fd_pr__res_high_po w=1 l=14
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
* squarer load and averaging, 20 kohm with 60 fF, about 5 ns with the two
* sampling capacitors in the zero phase and 2.5 ns in the measure phase
Xload  vdd out vss sky130_fd_pr__res_high_po w=1 l=61.3
Xavg   out vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends detector_path

* ------------------------------------------------------------------------------
* Replica path: degenerated buffer, squarer, load and averaging
* ------------------------------------------------------------------------------
* The replica carries DC only, so its pair is ten times wider than the main
* pair and its gain is cut by poly between split tails. Its taps are twice
* those of an undegenerated replica, so the pair offset counts less against
* them.
.subckt detector_replica vdd vss gp gn vsk vbp out
* split tails, 25 um each on the 2 uA/um mirror, together the main tail
Xtailp sp  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5
+      ad=4.35 as=4.35 pd=31.74 ps=31.74
Xtailn sn  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=5
+      ad=4.35 as=4.35 pd=31.74 ps=31.74
* degeneration, sets the gain ratio to the main path
Xdeg   sp  sn  vss sky130_fd_pr__res_high_po w=1 l=30
* input pair, 6 um2 each for its offset
Xinp   op  gp  sp  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
+      ad=5.8 as=8.7 pd=42.32 ps=63.48
Xinn   on  gn  sn  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4
+      ad=5.8 as=8.7 pd=42.32 ps=63.48
* sinks, loads, diode, squarer and averaging as in the main path
Xsinkp op  vsk dkp vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsinkn on  vsk dkn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdkp   dkp vss vss sky130_fd_pr__res_high_po w=1 l=14
Xdkn   dkn vss vss sky130_fd_pr__res_high_po w=1 l=14
Xloadp op  x   vss sky130_fd_pr__res_high_po w=1 l=24.6
Xloadn on  x   vss sky130_fd_pr__res_high_po w=1 l=24.6
Xdiode x   x   vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4
+      ad=5.8 as=6.96 pd=46.2 ps=53.16
Xsqp   out op  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsqn   out on  vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload  vdd out vss sky130_fd_pr__res_high_po w=1 l=61.3
Xavg   out vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends detector_replica

* ------------------------------------------------------------------------------
* Zero phase from the clock
* ------------------------------------------------------------------------------
* az is high from four slow inverter delays after the falling edge of clk,
* once the StrongARM has regenerated, to the next rising edge.
.subckt zero_phase vdd vss clk az azb
* delay chain, long channels for about 0.2 ns a stage
Xd1p   d1  clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd1n   d1  clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd2p   d2  d1  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2n   d2  d1  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd3p   d3  d2  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd3n   d3  d2  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd4p   d4  d3  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd4n   d4  d3  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR of clk and its delayed copy, PMOS twice the NMOS for the series stack
Xn1p   nm  clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2p   zn  d4  nm  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1n   zn  clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2n   zn  d4  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers, sized for the switch gates of the detector and three comparators
Xbbp   azb zn  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbbn   azb zn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbap   az  azb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xban   az  azb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends zero_phase

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt detector vdd vss inp inn vref vbn vbp clk az azb vdet vrefh vrefl

* reference string, about 96 kohm
* The taps give 199 mV (high) and 117 mV (low) across the replica inputs,
* set from the thresholds bench at tt. The centre tap sits at 0.27 V, which
* keeps the main tail in saturation at ss_cold.
Xs1    vref hp   vss sky130_fd_pr__res_high_po w=1 l=202.31
Xs2    hp   lp   vss sky130_fd_pr__res_high_po w=1 l=9.00
Xs3    lp   cm   vss sky130_fd_pr__res_high_po w=1 l=13.41
Xs4    cm   ln   vss sky130_fd_pr__res_high_po w=1 l=13.41
Xs5    ln   hn   vss sky130_fd_pr__res_high_po w=1 l=9.00
Xs6    hn   vss  vss sky130_fd_pr__res_high_po w=1 l=41.26

* sink reference
* The sinks copy a PMOS branch of vbp rather than vbn, because the two rails
* of the bias move apart over corners and the loads carry only a difference.
Xskp   vsk  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
Xskn   vsk  vsk  dk  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* 18 kohm, so the degenerated sinks keep the load current of the first cut
Xdk    dk   vss  vss sky130_fd_pr__res_high_po w=1 l=54

* zero phase
Xphase vdd vss clk az azb zero_phase

* main path coupling, 20 fF with 87 kohm to the centre tap (2.2 ns at tt)
Xcp    inp  gp   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xcn    inn  gn   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xbp    gp   cm   vss sky130_fd_pr__res_high_po w=0.35 l=86.2
Xbn    gn   cm   vss sky130_fd_pr__res_high_po w=0.35 l=86.2

* main zero switch, gates shorted behind the coupling
* Under 1 kohm, a tenth of the 20 fF coupling's impedance at 600 MHz.
Xzm    gp   az   gn   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica input switches, taps in the measure phase and centre tap in zero
* Small, because they pass DC into the replica gates only.
Xthp   hp   azb  ghp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xthn   hn   azb  ghn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzhp   cm   az   ghp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzhn   cm   az   ghn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtlp   lp   azb  glp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtln   ln   azb  gln  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzlp   cm   az   glp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xzln   cm   az   gln  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* three paths
Xmain  vdd vss gp  gn  vsk vbp vdet  detector_path
Xhigh  vdd vss ghp ghn vsk vbp vrefh detector_replica
Xlow   vdd vss glp gln vsk vbp vrefl detector_replica
.ends detector
