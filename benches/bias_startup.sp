bias start-up from a supply ramp
* ------------------------------------------------------------------------------
* bias_startup.sp  bias start-up from a supply ramp
* ------------------------------------------------------------------------------
.csparam ramp_end={ramp}

* ==============================================================================
* Next stages
* ==============================================================================
* One Gm tail is on with its drain near 0.2 V and carries the monitored current.
* The three off tails sit in triode at zero drain voltage, their largest gate load.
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
* Reference at full supply
* ==============================================================================
* The nodeset puts this copy in its running state without help from the
* start-up path, so a bias that never starts is judged against its real current.
Vfix  vdd_f 0 {vdd}
Vreff vref_s 0 1.2
Rreff vref_s vref_f 1k
Xref  vdd_f 0 vbn_f vbp_f vbg_f vcas_f vref_f vtail_f bias
Xldf  vdd_f 0 vbn_f vbp_f vbg_f vcas_f vtail_f tail_f next_stage
Vmf   tail_f 0 0.2
.nodeset v(xref.pref)={vdd-1.1} v(xref.x1.nref)=0.75

* ==============================================================================
* Bias on the ramp
* ==============================================================================
Vramp vsrc 0 PWL(0 0 {ramp} {vdd})
Rramp vsrc vdd_r 1

* The reference rises with the supply and is at 1.2 V when the ramp ends.
Vrefr vref_s2 0 PWL(0 0 {ramp} 1.2)
Rrefr vref_s2 vref_r 1k

Xdut  vdd_r 0 vbn vbp vbg vcas vref_r vtail bias
Xld   vdd_r 0 vbn vbp vbg vcas vtail tail next_stage
Vm    tail 0 0.2

.control
set num_threads=1
save vm#branch vmf#branch
let tstop = ramp_end + 20u
tran 10n $&tstop 0 10n

* waveform for scripts/bias_settle.py
let idut = -i(vm)
let iref = -i(vmf)
let tend = idut*0 + ramp_end
set wr_singlescale
set wr_vecnames
wrdata bias_startup.txt idut iref tend
.endc

.end
