bias loop gain with the core opened at the mirror gate
* ------------------------------------------------------------------------------
* bias_loop.sp  beta-multiplier loop gain, opened at the mirror gate
* ------------------------------------------------------------------------------
Vdd vdd 0 {vdd}

* ==============================================================================
* Next stages
* ==============================================================================
* One Gm tail is on with its drain near 0.2 V. The three off tails sit in triode
* at zero drain voltage, their largest gate load.
.subckt next_stage vdd vss vbn vbp vbg vcas vtail tail

* Gm tails
XMt0 tail vtail vss vss sky130_fd_pr__nfet_01v8 W=660 L=0.5 nf=66 ad=95.7 as=98.6 pd=19.1 ps=39.7
XMt1 vss  vtail vss vss sky130_fd_pr__nfet_01v8 W=660 L=0.5 nf=66 ad=95.7 as=98.6 pd=19.1 ps=39.7
XMt2 vss  vtail vss vss sky130_fd_pr__nfet_01v8 W=660 L=0.5 nf=66 ad=95.7 as=98.6 pd=19.1 ps=39.7
XMt3 vss  vtail vss vss sky130_fd_pr__nfet_01v8 W=660 L=0.5 nf=66 ad=95.7 as=98.6 pd=19.1 ps=39.7

* detector and comparator mirrors
XMdn vss  vbn vss vss sky130_fd_pr__nfet_01v8 W=20  L=0.5 nf=2  ad=2.9  as=5.8  pd=20.58 ps=41.16
XMdp vss  vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20  L=0.5 nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74

* attenuator gate-bias resistors into the tap nodes, both sides
XRp0 vbg p0 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRp1 vbg p1 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRp2 vbg p2 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRp3 vbg p3 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRn0 vbg n0 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRn1 vbg n1 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRn2 vbg n2 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XRn3 vbg n3 vss sky130_fd_pr__res_high_po W=0.35 L=19.3
XCp0 p0 vss sky130_fd_pr__cap_mim_m3_1 W=33 L=33
XCp1 p1 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCp2 p2 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCp3 p3 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCn0 n0 vss sky130_fd_pr__cap_mim_m3_1 W=33 L=33
XCn1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCn2 n2 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23
XCn3 n3 vss sky130_fd_pr__cap_mim_m3_1 W=23 L=23

* splitting array, always-on main gates and own decoupling
XMa0p vss vcas vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.4
XMa0n vss vcas vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.4
XCa   vcas vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends next_stage

* ==============================================================================
* Closed copy
* ==============================================================================
* Its pref sets the DC level of the opened gate, so both copies sit at the same
* operating point.
Vrefs vref_s 0 1.2
Rref  vref_s vref 1k
Xref  vdd 0 vbn_r vbp_r vbg_r vcas_r vref vtail_r bias
Xldr  vdd 0 vbn_r vbp_r vbg_r vcas_r vtail_r tail_r next_stage
Vmr   tail_r 0 0.2

* ==============================================================================
* Opened copy
* ==============================================================================
Eg    pmir_dc 0 xref.pref 0 1
Vac   pmir pmir_dc dc 0 ac 1
Xopen vdd 0 vbn vbp vbg vcas vref vtail pref pmir ota ota bias_open
Xld   vdd 0 vbn vbp vbg vcas vtail tail next_stage
Vm    tail 0 0.2

* pref keeps the gate of the mirror device it lost, with the drain at a copy
* of the nref level
XMd   nd pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
XMdn  nd nd   0   0   sky130_fd_pr__nfet_01v8 W=4  L=0.5 nf=2 ad=0.58 as=1.16 pd=4.58  ps=9.16

.control
set num_threads=1
save vmr#branch pref pmir xref.pref
op

* a reference that is not running has no loop gain to judge
let irun = -i(vmr)
let gate_error = v(pref) - v(xref.pref)
echo "running tail current $&irun A, opened gate off by $&gate_error V"
if irun < 1e-4
  echo "bias_loop: the closed copy is not running, no figure"
else
  ac dec 40 1k 10G
  let gain_db = db(v(pref) / v(pmir))
  let peak_db = vecmax(gain_db)
  echo "loop_gain_peak_db = $&peak_db"
end
.endc

.end
