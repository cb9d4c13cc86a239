tail reference loop gain, opened at the pass-device gate
* ------------------------------------------------------------------------------
* tail_loop.sp  tail reference loop gain and phase margin
* ------------------------------------------------------------------------------
Vdd   vdd    0 {vdd}
Vrefs vref_s 0 1.2
Rref  vref_s vref 1k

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
* The opened copy must carry the closed copy's tail current.
Xref  vdd 0 vbn_r vbp_r vbg_r vcas_r vref vtail_r bias
Xldr  vdd 0 vbn_r vbp_r vbg_r vcas_r vtail_r tail_r next_stage
Vmr   tail_r 0 0.2

* ==============================================================================
* Opened loop
* ==============================================================================
* The inductor closes the loop at DC only and the capacitor drives the gate
* above 1 kHz, so the operating point is the closed one.
Xopen vdd 0 vbn vbp vbg vcas vref vtail pref pref ota pgate bias_open
Xld   vdd 0 vbn vbp vbg vcas vtail tail next_stage
Vm    tail 0 0.2
Lbrk  ota   pgate 1e6
Cinj  pgate inj   1
Vac   inj   0     dc 0 ac 1

* the amplifier output keeps the gate load it lost
XCo   vdd ota sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XMo1  no1 ota vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMo2  no2 ota vdd vdd sky130_fd_pr__pfet_01v8 W=25 L=0.5 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
XMo3  no3 ota vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9  pd=10.58 ps=21.16
Rno1  no1 0 8k
Rno2  no2 0 8k
Rno3  no3 0 20k

.control
set num_threads=1
save vm#branch vmr#branch ota pgate
op

* a reference that is not running has no loop to judge
let irun = -i(vm)
let iclosed = -i(vmr)
echo "running tail current $&irun A, closed copy $&iclosed A"
if irun < 1e-3
  echo "tail_loop: the reference is not running, no figure"
else
  ac dec 40 1k 10G
  let loop = -v(ota) / v(pgate)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_deg find loop_deg at=unity_hz
  let dc_db = loop_db[0]
  let margin = 180 + unity_deg
  let unity_mhz = unity_hz / 1e6
  echo "loop_dc_db = $&dc_db"
  echo "unity_mhz = $&unity_mhz"
  echo "phase_margin_deg = $&margin"
end
.endc

.end
