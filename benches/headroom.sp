* headroom.sp  saturation margins of the gain path at maximum code
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param code  = 31

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include benches/static_harness.inc

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* quiet 100 ohm differential source
Rsp inp 0 50
Rsn inn 0 50

* comparator clock held low
Vclk clki 0 0
Xck  clki 0 0 vdig vdig clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* Device probes need the schematic names, so this deck runs with --schematic.
* Code 31 puts the whole tail current through the loads, the largest drop.
.control
set num_threads=1
op

let pair_vds  = @m.xdut.xcore.xgm0.xm1.msky130_fd_pr__nfet_01v8[vds]
let pair_sat  = @m.xdut.xcore.xgm0.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vds  = @m.xdut.xcore.xgm0.xmt.msky130_fd_pr__nfet_01v8[vds]
let tail_sat  = @m.xdut.xcore.xgm0.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let main_vds  = @m.xdut.xcore.xsplit.xma0p.msky130_fd_pr__nfet_01v8[vds]
let main_sat  = @m.xdut.xcore.xsplit.xma0p.msky130_fd_pr__nfet_01v8[vdsat]
let pair_gm   = @m.xdut.xcore.xgm0.xm1.msky130_fd_pr__nfet_01v8[gm]
let pair_gds  = @m.xdut.xcore.xgm0.xm1.msky130_fd_pr__nfet_01v8[gds]

let pair_margin_mv = 1000 * (pair_vds - pair_sat)
let tail_margin_mv = 1000 * (tail_vds - tail_sat)
let main_margin_mv = 1000 * (main_vds - main_sat)
let pair_gm_gds    = pair_gm / pair_gds
let load_drop_v    = v(vdd) - v(outp)
let vcas_v         = v(xdut.vcas)

echo "pair_margin_mv = $&pair_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "main_margin_mv = $&main_margin_mv"
echo "pair_gm_gds = $&pair_gm_gds"
echo "load_drop_v = $&load_drop_v"
echo "vcas_v = $&vcas_v"
.endc

.end
