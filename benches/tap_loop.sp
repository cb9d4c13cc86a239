tap current loop gain, opened at the pass-device gate
* ------------------------------------------------------------------------------
* tap_loop.sp  detector tap current loop gain and phase margin
* ------------------------------------------------------------------------------
* The opened copy lives beside the detector, which the deck does not use, so
* sign-off does not bring its file in.
.include cells/detector.spice

Vdd   vdd    0 {vdd}
Vrefs vref_s 0 1.2
Rref  vref_s vref 1k

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias vdd 0 vbn vbp vbg vcas vref vtail bias

* ------------------------------------------------------------------------------
* Opened loop
* ------------------------------------------------------------------------------
* The inductor closes the loop at DC only and the capacitor drives the gate
* above 1 kHz, so the operating point is the closed one.
Xopen vdd 0 vref vtail hp lp ln hn ota pgate tap_string_open
Lbrk  ota   pgate 1e6
Cinj  pgate inj   1
Vac   inj   0     dc 0 ac 1

* the amplifier output keeps the pass-device gate it lost
XMo   no  ota no2 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vno   vdd no 0
XRno  no2 0 0 sky130_fd_pr__res_high_po W=1 L=50.4

.control
set num_threads=1
op

* a chain that is not running has no loop to judge
let itap = i(vno)
echo "copy of the string current $&itap A"
if itap < 5e-6
  echo "tap_loop: the tap current is not running, no figure"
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
