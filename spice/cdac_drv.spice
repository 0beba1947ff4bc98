* C-DAC bottom-plate drivers

.subckt cdac_drv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp vrefn

* The pfet is lvt because a standard pfet_01v8 at ss_cold barely conducts with
* only vrefp (1.2 V) across it. Its gate swings to dvdd, above vrefp, so it is
* held hard off. Widths are the narrowest whose RC estimate, with the other plates
* held still, settles each plate to 1/4 LSB in 20 ns at ss_cold. The rest of the
* 50 ns budget covers the buffer and the plates that the top node couples back.

* bit 9, 269 fF, pfet widened to settle in 18 ns
XPP9 bot_p9 dp9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XNP9 bot_p9 dp9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN9 bot_n9 dn9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XNN9 bot_n9 dn9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 8, 195 fF, pfet widened to settle in 16 ns
XPP8 bot_p8 dp8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNP8 bot_p8 dp8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN8 bot_n8 dn8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNN8 bot_n8 dn8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bits 7 to 0, 114 fF and less, minimum width settles in 18 ns or less
XPP7 bot_p7 dp7 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP7 bot_p7 dp7 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN7 bot_n7 dn7 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN7 bot_n7 dn7 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP6 bot_p6 dp6 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP6 bot_p6 dp6 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN6 bot_n6 dn6 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN6 bot_n6 dn6 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP5 bot_p5 dp5 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP5 bot_p5 dp5 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN5 bot_n5 dn5 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN5 bot_n5 dn5 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP4 bot_p4 dp4 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP4 bot_p4 dp4 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN4 bot_n4 dn4 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN4 bot_n4 dn4 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP3 bot_p3 dp3 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP3 bot_p3 dp3 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN3 bot_n3 dn3 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN3 bot_n3 dn3 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP2 bot_p2 dp2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP2 bot_p2 dp2 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN2 bot_n2 dn2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN2 bot_n2 dn2 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP1 bot_p1 dp1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP1 bot_p1 dp1 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN1 bot_n1 dn1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN1 bot_n1 dn1 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP0 bot_p0 dp0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNP0 bot_p0 dp0 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN0 bot_n0 dn0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNN0 bot_n0 dn0 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cdac_drv
