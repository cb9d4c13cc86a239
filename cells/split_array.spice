* ------------------------------------------------------------------------------
* split_array.spice  current-splitting cascode array with poly loads
* ------------------------------------------------------------------------------
.subckt split_array sp sn outp outn f1 f2 f3 f4 f5 f6 f7 vcas vdd vss

* gate drivers on the vcas rail
* fk high steers main device k to the load, its dump mirror takes the share otherwise
XIa1p gb1 f1  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa1n gb1 f1  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb1p ga1 gb1 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb1n ga1 gb1 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa2p gb2 f2  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa2n gb2 f2  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb2p ga2 gb2 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb2n ga2 gb2 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa3p gb3 f3  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa3n gb3 f3  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb3p ga3 gb3 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb3n ga3 gb3 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa4p gb4 f4  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa4n gb4 f4  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb4p ga4 gb4 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb4n ga4 gb4 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa5p gb5 f5  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa5n gb5 f5  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb5p ga5 gb5 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb5n ga5 gb5 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa6p gb6 f6  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa6n gb6 f6  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb6p ga6 gb6 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb6n ga6 gb6 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIa7p gb7 f7  vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIa7n gb7 f7  vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIb7p ga7 gb7 vcas vcas sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIb7n ga7 gb7 vss  vss  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main and dump devices
* unit is one 2 um finger at L=0.3, 20 uA a unit at full tail current
* L=0.3 keeps the drain-voltage difference between load and supply under 0.2 dB a step
XMa0p outp vcas sp vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.4
XMa1p outp ga1 sp vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMb1p vdd  gb1 sp vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMa2p outp ga2 sp vss sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74
XMb2p vdd  gb2 sp vss sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74
XMa3p outp ga3 sp vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
XMb3p vdd  gb3 sp vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
XMa4p outp ga4 sp vss sky130_fd_pr__nfet_01v8 W=14 L=0.3 nf=7 ad=2.32 as=2.32 pd=4.32 ps=4.32
XMb4p vdd  gb4 sp vss sky130_fd_pr__nfet_01v8 W=14 L=0.3 nf=7 ad=2.32 as=2.32 pd=4.32 ps=4.32
XMa5p outp ga5 sp vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XMb5p vdd  gb5 sp vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XMa6p outp ga6 sp vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMb6p vdd  gb6 sp vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMa7p outp ga7 sp vss sky130_fd_pr__nfet_01v8 W=26 L=0.3 nf=13 ad=4.06 as=4.06 pd=6.06 ps=6.06
XMb7p vdd  gb7 sp vss sky130_fd_pr__nfet_01v8 W=26 L=0.3 nf=13 ad=4.06 as=4.06 pd=6.06 ps=6.06

XMa0n outn vcas sn vss sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.4
XMa1n outn ga1 sn vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMb1n vdd  gb1 sn vss sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMa2n outn ga2 sn vss sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74
XMb2n vdd  gb2 sn vss sky130_fd_pr__nfet_01v8 W=10 L=0.3 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74
XMa3n outn ga3 sn vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
XMb3n vdd  gb3 sn vss sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32
XMa4n outn ga4 sn vss sky130_fd_pr__nfet_01v8 W=14 L=0.3 nf=7 ad=2.32 as=2.32 pd=4.32 ps=4.32
XMb4n vdd  gb4 sn vss sky130_fd_pr__nfet_01v8 W=14 L=0.3 nf=7 ad=2.32 as=2.32 pd=4.32 ps=4.32
XMa5n outn ga5 sn vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XMb5n vdd  gb5 sn vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XMa6n outn ga6 sn vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMb6n vdd  gb6 sn vss sky130_fd_pr__nfet_01v8 W=20 L=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMa7n outn ga7 sn vss sky130_fd_pr__nfet_01v8 W=26 L=0.3 nf=13 ad=4.06 as=4.06 pd=6.06 ps=6.06
XMb7n vdd  gb7 sn vss sky130_fd_pr__nfet_01v8 W=26 L=0.3 nf=13 ad=4.06 as=4.06 pd=6.06 ps=6.06

* loads
* 360 ohm a side, 0.54 V drop at 1.5 mA, the most the ss_cold headroom allows
XRLp vdd outp vss sky130_fd_pr__res_high_po W=5.73 L=5.06
XRLn vdd outn vss sky130_fd_pr__res_high_po W=5.73 L=5.06

* vcas decoupling
XCvcas vcas vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20

.ends split_array
