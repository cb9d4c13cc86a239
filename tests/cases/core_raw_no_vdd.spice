* hand-written case in the form of Magic's ext2spice output (merge conservative)

.subckt core_small_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 M=30
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.15 M=4
X2 out vdd2 vss sky130_fd_pr__res_high_po_5p73 l=0.51
C0 out in 0.5f
C1 vdd2 vss 12.25f
.ends
