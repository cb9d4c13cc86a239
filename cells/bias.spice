* ------------------------------------------------------------------------------
* bias.spice  constant-gm beta-multiplier bias with start-up
* ------------------------------------------------------------------------------

* ==============================================================================
* bias_open  the bias with the core mirror gate on a pin of its own
* ==============================================================================
* pmir is the gate of the PMOS device that feeds the core NMOS diode. Only the
* loop-gain bench drives it apart from pref; the bias cell below ties the two.
.subckt bias_open vdd vss vbn vbp vbg vcas pref pmir

* core
* 20 uA a branch, NMOS at 5 uA/um and PMOS at 2 uA/um, the densities of the rails
XMn1 nref nref vss  vss sky130_fd_pr__nfet_01v8 W=4   L=0.5  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16
* four times Mn1, which keeps the loop gain near -5 dB
XMn2 pref nref nsrc vss sky130_fd_pr__nfet_01v8 W=16  L=0.5  nf=8  ad=2.32  as=2.9   pd=18.32  ps=22.9
* 5 um fingers in every PMOS mirror of pref, so the copies keep their ratio
XMp1 pref pref vdd  vdd sky130_fd_pr__pfet_01v8 W=10  L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
XMp2 nref pmir vdd  vdd sky130_fd_pr__pfet_01v8 W=10  L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
* about 3.6 kohm, trimmed for 5 uA/um in Mn3 at tt
XRs  nsrc vss  vss  sky130_fd_pr__res_high_po W=1 L=10

* start-up
* A dead core leaves nref low, so Ms2 is off, Ms1 lifts sup and Ms3 pulls pref
* down until the core conducts. Running, Ms2 holds sup near 10 mV and only the
* 0.7 to 2 uA of Ms1 flows.
* long and narrow to keep the running-state current near 1 uA
XMs1 sup  vss  vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=10        ad=0.145 as=0.145 pd=1.58   ps=1.58
* strong enough to hold sup well below threshold against Ms1 at every corner
XMs2 sup  nref vss  vss sky130_fd_pr__nfet_01v8 W=2   L=0.5        ad=0.58  as=0.58  pd=4.58   ps=4.58
* pulls pref down while sup is high, leakage only once it is low
XMs3 pref sup  vss  vss sky130_fd_pr__nfet_01v8 W=1   L=0.5        ad=0.29  as=0.29  pd=2.58   ps=2.58

* core decoupling
* Each gate is held to its own source rail, so a supply ramp does not turn the
* core on by coupling and only the start-up path can.
XCp  vdd  pref sky130_fd_pr__cap_mim_m3_1 W=20 L=20
XCn  nref vss  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* vbn
* 2.5 times the core current, 50 uA at tt
XMp3 vbn  pref vdd  vdd sky130_fd_pr__pfet_01v8 W=25  L=0.5  nf=5  ad=4.35  as=4.35  pd=31.74  ps=31.74
* one 10 um finger like the Gm tail fingers, 5 uA/um at tt
XMn3 vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 W=10  L=0.5        ad=2.9   as=2.9   pd=20.58  ps=20.58

* vbp
* copy of Mn1, 20 uA
XMn4 vbp  nref vss  vss sky130_fd_pr__nfet_01v8 W=4   L=0.5  nf=2  ad=0.58  as=1.16  pd=4.58   ps=9.16
* 2 uA/um at 20 uA
XMp4 vbp  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W=10  L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
XCbp vdd  vbp  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* vbg
* 20 uA
XMp5 vbg  pref vdd  vdd sky130_fd_pr__pfet_01v8 W=10  L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
* replica of the Gm pair device at 10 uA/um
XMn5 vbg  vbg  gsrc vss sky130_fd_pr__nfet_01v8 W=2   L=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
* about 16 kohm, 0.32 V at tt, which keeps the Gm tail drain near 0.2 V
XRg  gsrc vss  vss  sky130_fd_pr__res_high_po W=1 L=49.4
XCg  vbg  vss  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* vcas replica
* 30 uA, 20 uA for Mn6 and 10 uA for the level shift
XMp7 vrep pref vdd  vdd  sky130_fd_pr__pfet_01v8 W=15  L=0.5  nf=3  ad=2.9   as=2.9   pd=21.16  ps=21.16
* replica of a main device, one 2 um finger at 10 uA/um
XMn6 vrep vrep csrc vss  sky130_fd_pr__nfet_01v8 W=2   L=0.3        ad=0.58  as=0.58  pd=4.58   ps=4.58
* about 27 kohm, 0.5 V at tt, which leaves 0.15 V or more across the Gm pair
XRc  csrc vss  vss  sky130_fd_pr__res_high_po W=1 L=82
* level shift down by one follower Vgs, 2 uA/um like Mf
XMg  gf   gf   vrep vrep sky130_fd_pr__pfet_01v8 W=5   L=0.2        ad=1.45  as=1.45  pd=10.58  ps=10.58
* half of Mn1, 10 uA
XMn7 gf   nref vss  vss  sky130_fd_pr__nfet_01v8 W=2   L=0.5        ad=0.58  as=0.58  pd=4.58   ps=4.58
* holds the follower gate while vcas steps
XCgf gf   vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* vcas
* The rail is a PMOS follower of the replica, so its impedance is 1/gm with no
* resistor in series, and a code change settles to 5 mV within 20 ns. Mf and Mg are
* 0.2 um long because at 0.15 um their drain-voltage difference moves vcas by
* 60 mV, while at 0.25 um gf falls to 0.13 V at ss_cold and starves Mn7.
* 200 uA, the recharge current after a code change
XMp6 vcas pref vdd  vdd  sky130_fd_pr__pfet_01v8 W=100 L=0.5  nf=20 ad=14.5  as=15.95 pd=105.8  ps=116.38
* follower at 2 uA/um in its own well
XMf  vss  gf   vcas vcas sky130_fd_pr__pfet_01v8 W=100 L=0.2  nf=20 ad=14.5  as=15.95 pd=105.8  ps=116.38
* 5.4 pF, a 0.8 pF gate step then droops vcas by about 130 mV
XCv1 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCv2 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCv3 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends bias_open

* ==============================================================================
* bias
* ==============================================================================
.subckt bias vdd vss vbn vbp vbg vcas
X1 vdd vss vbn vbp vbg vcas pref pref bias_open
.ends bias
