* ------------------------------------------------------------------------------
* comparator.spice  auto-zeroed preamp, StrongARM latch and SR latch
* ------------------------------------------------------------------------------
.subckt comparator vdd vss inp inn clk az azb vbn vbp out

* ------------------------------------------------------------------------------
* Reset level
* ------------------------------------------------------------------------------
* 0.72 vdd, high enough that the PMOS reset switches conduct at ss_cold, and
* 200 kohm in all for 9 uA
Xzt    vdd vz  vss sky130_fd_pr__res_high_po w=1 l=170
Xzb    vz  vss vss sky130_fd_pr__res_high_po w=1 l=440
* 200 fF holds the level while four gates are reset onto it
Xzc    vz  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------------------
* Sampling capacitors
* ------------------------------------------------------------------------------
* about 80 fF, so the gate takes 0.66 to 0.72 of an input step against its
* own pair and switch, with 2/0.15 reset switches of about 16 kohm at ss_cold
Xc1p   inp gp  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
Xc1n   inn gn  sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
Xr1p   gp  azb vz  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr1n   gn  azb vz  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Preamp
* ------------------------------------------------------------------------------
* tail, 40 uA from the 5 uA/um mirror
Xptail pt  vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
+      ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, 4 um2 each, so the sampled node settles in a half period
Xpinp  pan gp  pt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+      ad=1.16 as=2.32 pd=9.16 ps=18.32
Xpinn  pap gn  pt  vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+      ad=1.16 as=2.32 pd=9.16 ps=18.32
* loads, 16 kohm for a gain of 5.7
Xploadp vdd pap vss sky130_fd_pr__res_high_po w=1 l=48.3
Xploadn vdd pan vss sky130_fd_pr__res_high_po w=1 l=48.3

* ------------------------------------------------------------------------------
* Offset store
* ------------------------------------------------------------------------------
* about 100 fF against the 30 fF StrongARM gate (0.87 to 0.90 of a step),
* reset like the preamp gates
Xc2p   pap sp  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xc2n   pan sn  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Xr2p   sp  azb vz  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr2n   sn  azb vz  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Strobe
* ------------------------------------------------------------------------------
* The latch evaluates while clk is low, so it decides on the falling edge.
Xckp   en  clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xckn   en  clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
Xstail st  en  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair, 3.6 um2 each, its offset divided by the preamp gain
Xsinp  dp  sp  st  vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2
+      ad=1.74 as=3.48 pd=14.9 ps=29.16
Xsinn  dn  sn  st  vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=2
+      ad=1.74 as=3.48 pd=14.9 ps=29.16
* cross-coupled pair, minimum length for regeneration speed
Xsnp   lp  ln  dp  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsnn   ln  lp  dn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xspp   lp  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Xspn   ln  lp  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset switches on the outputs and the inner nodes
Xrlp   lp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrln   ln  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrdp   dp  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrdn   dn  en  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* NAND pair, lp low sets out. Both inputs are high in reset, so it holds.
Xq1p   out lp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2p   out qb  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq1n   out lp  q1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq2n   q1  qb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1p   qb  ln  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2p   qb  out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb1n   qb  ln  b1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb2n   b1  out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
