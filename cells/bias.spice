* ------------------------------------------------------------------------------
* bias.spice  beta-multiplier bias and vref tail reference
* ------------------------------------------------------------------------------

* ==============================================================================
* bias_open  the bias with the core mirror gate on a pin of its own
* ==============================================================================
* pmir is the gate of the PMOS device that feeds the core NMOS diode, and pgate
* the gate of the tail reference pass device that the amplifier output ota
* drives. Only the loop-gain benches drive them apart; the bias cell below ties
* them.
.subckt bias_open vdd vss vbn vbp vbg vcas vref vtail pref pmir ota pgate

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

* ==============================================================================
* Tail reference
* ==============================================================================
* The Gm tails, vbg and vcas take their current from vref across a poly
* resistor of the load's type, so the load drop holds over the resistor corner
* and temperature. The constant-gm rails above stay with the detector and the
* comparators.

* set point, 0.4 V from vref, 4.8 uA of vref load
XRv1 vref vset vss  sky130_fd_pr__res_high_po W=0.35 L=160
XRv2 vset vss  vss  sky130_fd_pr__res_high_po W=0.35 L=80

* error amplifier
* PMOS pair at 10 uA from vbp, inputs near 0.4 V
XMot otl  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 W=5   L=0.5        ad=1.45  as=1.45  pd=10.58  ps=10.58
* 4/1 um pair for a few mV of offset against 0.4 V
XMo1 oa   vfb  otl  vdd sky130_fd_pr__pfet_01v8 W=4   L=1          ad=1.16  as=1.16  pd=8.58   ps=8.58
XMo2 ota  vset otl  vdd sky130_fd_pr__pfet_01v8 W=4   L=1          ad=1.16  as=1.16  pd=8.58   ps=8.58
XMo3 oa   oa   vss  vss sky130_fd_pr__nfet_01v8 W=2   L=2          ad=0.58  as=0.58  pd=4.58   ps=4.58
XMo4 ota  oa   vss  vss sky130_fd_pr__nfet_01v8 W=2   L=2          ad=0.58  as=0.58  pd=4.58   ps=4.58

* pass device and set resistor
* 50 uA at 2 uA/um; every copy below shares its gate and finger
XMps vfb  pgate vdd vdd sky130_fd_pr__pfet_01v8 W=25  L=0.5  nf=5  ad=4.35  as=4.35  pd=31.74  ps=31.74
* 8 kohm, 0.4 V at 50 uA
XRset vfb vss  vss  sky130_fd_pr__res_high_po W=1 L=24.7
* dominant pole on the mirror gate, 8 MHz unity gain
XCpg vdd  pgate sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* vtail
* 50 uA into one 10 um finger like the Gm tail fingers, 5 uA/um
XMpt vtail pgate vdd vdd sky130_fd_pr__pfet_01v8 W=25  L=0.5  nf=5  ad=4.35  as=4.35  pd=31.74  ps=31.74
XMnt vtail vtail vss vss sky130_fd_pr__nfet_01v8 W=10  L=0.5        ad=2.9   as=2.9   pd=20.58  ps=20.58
XCt  vtail vss  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* vbg
* 20 uA
XMp5 vbg  pgate vdd vdd sky130_fd_pr__pfet_01v8 W=10  L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58  ps=21.16
* replica of the Gm pair device at 10 uA/um
XMn5 vbg  vbg  gsrc vss sky130_fd_pr__nfet_01v8 W=2   L=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58
* 18.5 kohm, 0.37 V, which keeps the Gm tail drain near 0.25 V
XRg  gsrc vss  vss  sky130_fd_pr__res_high_po W=1 L=57
XCg  vbg  vss  sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* vcas
* vcas sits a fixed drop below vdd, so the summing node follows the supply
* down with the main devices' Vgs and the Gm pair keeps its drain room at low
* supply. The drop is a poly ratio times vset.
* 100 uA from vtail
XMcs vcas vtail vss vss sky130_fd_pr__nfet_01v8 W=20  L=0.5  nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16
* 0.8 kohm, 80 mV
XRd  vdd  vcas vss  sky130_fd_pr__res_high_po W=5.73 L=11.7
* 5.4 pF, 4.3 ns with Rd after a code change
XCv1 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCv2 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCv3 vcas vss  sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends bias_open

* ==============================================================================
* bias
* ==============================================================================
.subckt bias vdd vss vbn vbp vbg vcas vref vtail
X1 vdd vss vbn vbp vbg vcas vref vtail pref pref ota ota bias_open
.ends bias
