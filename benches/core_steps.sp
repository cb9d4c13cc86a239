* core_steps.sp  fine steps of the VGA core at 600 MHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param fine = 7

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* The bias cell is bench equipment here, so it is included and not listed.
.include cells/bias.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vdig vdig 0 {vdig}
Vref vrefs 0 1.2
Rref vrefs vref 1k
Xbias vdd 0 vbn vbp vbg vcas vref vtail bias

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* coarse code 3: only the tap-0 cell is on
Vc0 c0i 0 0
Vc1 c1i 0 0
Vc2 c2i 0 0
Vc3 c3i 0 {vdig}
Vf1 f1i 0 {(fine >= 1) * vdig}
Vf2 f2i 0 {(fine >= 2) * vdig}
Vf3 f3i 0 {(fine >= 3) * vdig}
Vf4 f4i 0 {(fine >= 4) * vdig}
Vf5 f5i 0 {(fine >= 5) * vdig}
Vf6 f6i 0 {(fine >= 6) * vdig}
Vf7 f7i 0 {(fine >= 7) * vdig}

* kit buffers on vdig
Xbc0 c0i 0 0 vdig vdig c0 sky130_fd_sc_hd__buf_2
Xbc1 c1i 0 0 vdig vdig c1 sky130_fd_sc_hd__buf_2
Xbc2 c2i 0 0 vdig vdig c2 sky130_fd_sc_hd__buf_2
Xbc3 c3i 0 0 vdig vdig c3 sky130_fd_sc_hd__buf_2
Xbf1 f1i 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_2
Xbf2 f2i 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_2
Xbf3 f3i 0 0 vdig vdig f3 sky130_fd_sc_hd__buf_2
Xbf4 f4i 0 0 vdig vdig f4 sky130_fd_sc_hd__buf_2
Xbf5 f5i 0 0 vdig vdig f5 sky130_fd_sc_hd__buf_2
Xbf6 f6i 0 0 vdig vdig f6 sky130_fd_sc_hd__buf_2
Xbf7 f7i 0 0 vdig vdig f7 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* 100 ohm differential source, AC-coupled onto the tap-0 gates
* 10 pF is thirty times the gate load, so the coupling loses under 0.3 dB
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
Rsp srcp inp 50
Rsn srcn inn 50
Ccp inp g0p 10p
Ccn inn g0n 10p

* gate bias as in the attenuator, 20 kohm from vbg on every tap
XR0p vbg g0p 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR0n vbg g0n 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR1p vbg g1p 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR1n vbg g1n 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR2p vbg g2p 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR2n vbg g2n 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR3p vbg g3p 0 sky130_fd_pr__res_high_po W=0.35 L=19.3
XR3n vbg g3n 0 sky130_fd_pr__res_high_po W=0.35 L=19.3

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut g0p g0n g1p g1n g2p g2n g3p g3n outp outn c0 c1 c2 c3
+    f1 f2 f3 f4 f5 f6 f7 vtail vcas vdd 0 vga_core

* mixer load
Clp outp 0 300f
Cln outn 0 300f

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
let gain = vector(8)
let index = 0
while index < 8
  alterparam fine = $&index
  reset
  ac lin 1 600meg 600meg
  let gain[index] = db((v(outp) - v(outn)) / (v(g0p) - v(g0n)))
  let index = index + 1
end

* gains of codes 24 to 31 and the worst step
let worst = 0
let index = 0
while index < 8
  let value = gain[index]
  let code = index + 24
  echo "gain_db_c$&code = $&value"
  if index > 0
    let deviation = abs(gain[index] - gain[index - 1] - 1.6)
    if deviation > worst
      let worst = deviation
    end
  end
  let index = index + 1
end
echo "step_dev_max_db = $&worst"
.endc

.end
