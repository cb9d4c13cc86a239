* ------------------------------------------------------------------------------
* detector.spice  square-law detector paths that swap roles
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* RF path: coupling and degenerated buffer
* ------------------------------------------------------------------------------
.subckt detector_buffer vdd vss inp inn k vtail op on
* coupling, about 100 fF over a 20 fF shunt, so the ratio is mostly set by
* two MIMs
Xcp    inp  gp   sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xcn    inn  gn   sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
Xshp   gp   vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Xshn   gn   vss  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* gate resistors to the common-mode node, about 2.5 ns with the coupling
Xbp    gp   k    vss sky130_fd_pr__res_high_po w=1 l=54
Xbn    gn   k    vss sky130_fd_pr__res_high_po w=1 l=54

* split tails, 300 uA each from vtail
* The current follows vref over a poly resistor, so the load drop and with it
* the squarer gate level are a poly ratio times vref below vdd.
Xtailp sp   vtail vss  vss  sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=7
+      ad=11.6 as=11.6 pd=42.32 ps=42.32
Xtailn sn   vtail vss  vss  sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=7
+      ad=11.6 as=11.6 pd=42.32 ps=42.32
* degeneration between the tails
Xdeg   sp   sn   vss sky130_fd_pr__res_high_po w=1 l=2
* About 100 fF across the degeneration puts a zero at 1.2 to 2.0 GHz, just
* above the pole of the loads against the squarer gates and role switches (1.1
* to 1.5 GHz), so the gain holds over the band. It is sized under a full
* cancellation, which peaks at ss_cold where the MIM is high.
Xcdeg  sp   sn   sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* input pair, short for the gain-bandwidth at 300 uA
Xinp   on   gp   sp   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+      ad=3.48 as=5.22 pd=13.16 ps=19.74
Xinn   op   gn   sn   vss  sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+      ad=3.48 as=5.22 pd=13.16 ps=19.74
* loads, about 1.5 kohm, 0.45 V of drop
Xlp    vdd  op   vss sky130_fd_pr__res_high_po w=1 l=3.4
Xln    vdd  on   vss sky130_fd_pr__res_high_po w=1 l=3.4
.ends detector_buffer

* ------------------------------------------------------------------------------
* Squarer: pair less reference device, averaging
* ------------------------------------------------------------------------------
* The pair and two reference devices of the same size share one tail, so the
* pair current less the reference current is K v^2 / 2 whatever the gate
* common mode and the tail current.
.subckt detector_squarer vdd vss gp gn vbn vb out load=150
* gate midpoint for the reference devices
Xmp    gp   mid  vss sky130_fd_pr__res_high_po w=0.35 l=40
Xmn    gn   mid  vss sky130_fd_pr__res_high_po w=0.35 l=40
* tail from vbn, about 0.15 V of overdrive in the squarer devices at tt
Xtail  s    vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=20 l=0.5
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair, 3 um2 each for its offset, which enters against the tap
Xsqp   out  gp   s    vss  sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsqn   out  gn   s    vss  sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
* reference devices, two copies of a pair device
Xref1  r    mid  s    vss  sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xref2  r    mid  s    vss  sky130_fd_pr__nfet_01v8 w=6 l=0.5
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
* reference current mirrored into the output
* Low-voltage cascode, so the source stays far above the load at the hot
* corners while the reference drains keep the room of one short wide diode at
* ss_cold. Mirror mismatch is quiescent and cancels.
Xdio   rm   r    vdd  vdd  sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6
+      ad=5.22 as=6.96 pd=19.74 ps=26.32
Xmir   om   r    vdd  vdd  sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6
+      ad=5.22 as=6.96 pd=19.74 ps=26.32
* cascodes, wells on their sources to match the bias diode
Xcdi   r    cg   rm   rm   sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4
+      ad=3.48 as=5.22 pd=13.16 ps=19.74
Xcmi   out  cg   om   om   sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4
+      ad=3.48 as=5.22 pd=13.16 ps=19.74

* cascode gate
* A diode at about three times the cascode density, so the mirror devices keep
* about one cascode overdrive across them over corners.
Xcbd   cg   cg   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcbs   cg   vbn  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* output load and averaging, about 50 kohm at tt with the full load
* The MIM is small because the cascoded source leaves the load alone on the
* output, so the zero phase still settles in 4.6 ns at tt and 6.4 ns at
* ss_cold with the sampling capacitor.
Xout   out  vb   vss sky130_fd_pr__res_high_po w=1 l={load}
Xavg   out  vss  sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
.ends detector_squarer

* ------------------------------------------------------------------------------
* Swap phase
* ------------------------------------------------------------------------------
* ra is low while path A reads the tone (measure phase) and rb while path B
* does (zero phase). Each line drives eight switch gates.
.subckt swap_phase vdd vss az azb ra rb
Xrap   ra   azb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xran   ra   azb  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrbp   rb   az   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrbn   rb   az   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends swap_phase

* ------------------------------------------------------------------------------
* Zero phase from the clock
* ------------------------------------------------------------------------------
* az is high from four slow inverter delays after the falling edge of clk,
* once the StrongARM has regenerated, to the next rising edge.
.subckt zero_phase vdd vss clk az azb
* delay chain, long channels for about 0.2 ns a stage
Xd1p   d1   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd1n   d1   clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd2p   d2   d1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd2n   d2   d1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd3p   d3   d2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd3n   d3   d2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd4p   d4   d3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.5
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd4n   d4   d3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR of clk and its delayed copy, PMOS twice the NMOS for the series stack
Xn1p   nm   clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2p   zn   d4   nm   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1n   zn   clk  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2n   zn   d4   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* drivers, sized for the switch gates of the detector and three comparators
Xbbp   azb  zn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbbn   azb  zn   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbap   az   azb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xban   az   azb  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends zero_phase

* ------------------------------------------------------------------------------
* Logic clock from the zero phase
* ------------------------------------------------------------------------------
* clk_logic rises a fixed chain delay after az, so the gain code changes early
* in the zero phase and never before the flags have settled.
.subckt logic_clock vdd vss az clk_logic
* delay chain, long channels for about 0.6 ns a stage at tt, slowing with the
* process as the logic does
Xl1p   l1   az   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl1n   l1   az   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl2p   l2   l1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl2n   l2   l1   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl3p   l3   l2   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3n   l3   l2   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
+      ad=0.145 as=0.145 pd=1.58 ps=1.58
Xl4p   l4   l3   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=1.2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl4n   l4   l3   vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=1.2
+      ad=0.145 as=0.145 pd=1.58 ps=1.58

* pin drivers, sized for the route and the logic's clock root
Xq1p   lq   l4   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1n   lq   l4   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2p   clk_logic lq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
+      ad=1.74 as=1.74 pd=12.58 ps=12.58
Xq2n   clk_logic lq vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends logic_clock

* ------------------------------------------------------------------------------
* Tap string and its current
* ------------------------------------------------------------------------------
* The amplifier output and the pass-device gate are apart for the loop bench.
.subckt tap_string_open vdd vss vref vtail hp lp ln hn ota pgate
* tap string
* It hangs from vdd with about 18 uA, so its centre sits at the buffer output
* level and every tap is a poly ratio times vref.
Xs1    vdd  hp   vss sky130_fd_pr__res_high_po w=1 l=66.06
Xs2    hp   lp   vss sky130_fd_pr__res_high_po w=1 l=4.27
Xs3    lp   ln   vss sky130_fd_pr__res_high_po w=1 l=14.82
Xs4    ln   hn   vss sky130_fd_pr__res_high_po w=1 l=4.27
Xs5    hn   sb   vss sky130_fd_pr__res_high_po w=1 l=5.09

* tap current
* The string current is vref / 4 over a poly resistor, forced by an amplifier
* of its own through one pass device. No mirror lies between the taps and vref,
* because every percent of tap current moves both thresholds by 0.09 dB.
Xtu1   vref tu1  vss sky130_fd_pr__res_high_po w=0.35 l=160
Xtu2   tu1  tu2  vss sky130_fd_pr__res_high_po w=0.35 l=160
Xtu3   tu2  ts   vss sky130_fd_pr__res_high_po w=0.35 l=160
Xtu4   ts   vss  vss sky130_fd_pr__res_high_po w=0.35 l=160
* pass device and set resistor, about 17 kohm
Xtpa   sb   pgate tf   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrs   tf   vss  vss sky130_fd_pr__res_high_po w=1 l=50.4
* amplifier tail, 10 uA from vtail at a low density for room at ss_cold
Xtbn   tb   vtail vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtbp   tb   tb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+      ad=2.9 as=4.35 pd=11.16 ps=16.74
Xtot   ot   tb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+      ad=2.9 as=4.35 pd=11.16 ps=16.74
* large pair and loads for under 2 mV of offset against 0.3 V
Xte1   oa   ts   ot   ot   sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2
+      ad=2.32 as=4.64 pd=8.58 ps=17.16
Xte2   ota  tf   ot   ot   sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2
+      ad=2.32 as=4.64 pd=8.58 ps=17.16
Xtl1   oa   oa   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtl2   ota  oa   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole on the amplifier output
Xtc    ota  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* decoupling, so RF reaching a squarer that holds its tap stays under 5 %
Xdhp   hp   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdlp   lp   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdln   ln   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xdhn   hn   vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tap_string_open

.subckt tap_string vdd vss vref vtail hp lp ln hn
X1     vdd  vss  vref vtail hp lp ln hn tg tg tap_string_open
.ends tap_string

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
.subckt detector vdd vss inp inn vbn vtail vref clk az azb ahi bhi alo blo clk_logic

* PMOS copy of vtail
Xtdn   vtp  vtail vss  vss  sky130_fd_pr__nfet_01v8 w=10 l=0.5
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtdp   vtp  vtp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+      ad=1.45 as=2.9 pd=5.58 ps=11.16

* common-mode node of the buffer gates
* A diode at the density of the buffer pair on about 3 kohm, so the buffer
* tails keep about 0.3 V over corners. About 1 kohm, so the gate common mode
* settles with the coupling after a code change.
Xksrc  k    vtp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4
+      ad=2.9 as=4.35 pd=11.16 ps=16.74
Xkd    k    k    kt   vss  sky130_fd_pr__nfet_01v8 w=6.4 l=0.15
+      ad=1.856 as=1.856 pd=13.38 ps=13.38
Xrk    kt   vss  vss sky130_fd_pr__res_high_po w=1 l=10
Xkc    k    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* taps
Xtaps  vdd  vss  vref vtail hp lp ln hn tap_string

* squarer output level, about 0.7 vdd with the squarers' quiescent load
Xvbt   vdd  vb   vss sky130_fd_pr__res_high_po w=1 l=22
Xvbb   vb   vss  vss sky130_fd_pr__res_high_po w=1 l=78
Xvbc   vb   vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* phases
Xphase vdd vss clk az azb zero_phase
Xswap  vdd vss az azb ra rb swap_phase
Xlclk  vdd vss az clk_logic logic_clock

* paths
Xbufa  vdd vss inp inn k vtail oap oan detector_buffer
Xbufb  vdd vss inp inn k vtail obp obn detector_buffer

* role switches
* PMOS, because the squarer gates sit 0.45 V under vdd, where no NMOS switch
* conducts at ss_cold. Each well is tied to its squarer gate to remove the
* body effect.
Xrahp  oap  ra   qahp qahp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtahp  hp   rb   qahp qahp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrahn  oan  ra   qahn qahn sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtahn  hn   rb   qahn qahn sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xralp  oap  ra   qalp qalp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtalp  lp   rb   qalp qalp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xraln  oan  ra   qaln qaln sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtaln  ln   rb   qaln qaln sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrbhp  obp  rb   qbhp qbhp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtbhp  hp   ra   qbhp qbhp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrbhn  obn  rb   qbhn qbhn sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtbhn  hn   ra   qbhn qbhn sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrblp  obp  rb   qblp qblp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtblp  lp   ra   qblp qblp sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrbln  obn  rb   qbln qbln sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtbln  ln   ra   qbln qbln sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.58 ps=16.58

* squarers, one of each path per comparator
* The high squarers take half the load, so their pairs keep drain room at the
* tap and read a common-mode difference between the roles at under 1 mdB/mV.
Xsah   vdd vss qahp qahn vbn vb ahi detector_squarer load=75
Xsbh   vdd vss qbhp qbhn vbn vb bhi detector_squarer load=75
Xsal   vdd vss qalp qaln vbn vb alo detector_squarer
Xsbl   vdd vss qblp qbln vbn vb blo detector_squarer
.ends detector
