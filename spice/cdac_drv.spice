* C-DAC bottom-plate drivers

.subckt cdac_drv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp vrefn

* The pfet is lvt because a standard pfet_01v8 at ss_cold barely conducts with
* only vrefp (1.2 V) across it. Its gate swings to dvdd, above vrefp, so it is
* held hard off.
* The nfet sees all of dvdd on its gate and the pfet only vrefp, so a minimum
* inverter fell about five times faster than it rose. A code step that lowers some
* plates and raises others then kicked the top plates and the bridge nodes past
* the rails for the few ns in which the falls led. Every pfet is widened to W=3.6,
* where it swings a plate as fast as the minimum nfet (ratio of the swing times
* from the gm/ID tables 1.01 at tt, 1.02 at ss_cold, 1.14 at ff_hot; bit 9 behind
* its kit buffer into the array reads a 10-90% fall/rise of 0.66 to 0.84 in
* benches/cdac_drv.sp, because the buffer's own edges differ). That is wider than any bit needs to settle in 20 ns,
* so every bit gets the same inverter. A long nfet would balance the edges too, but
* its gate charge kicked its plate at each edge, and its weak hold of the still
* plates let the bridge nodes follow the kick.

* Bits 9 and 8 are four and two inverters wide
* A plate that holds still is dragged by the top plate while the rest of the
* array switches. On the return to the reset code after a full-scale conversion
* bits 8 to 0 swing together against bit 9, whose plate followed them for a few
* ns and pulled top_n to -0.26 V at a +1.3 V input. The wider MSB drivers hold
* their plates, and top_n stays above -0.07 V at tt.

* They are drawn as four and two fingers, which Magic extracts as one device a
* finger, so each finger is its own instance here too. One device of the summed
* width falls in another model bin: at tt, fully on with 0.6 V across, it drew 5%
* more current than the pfet fingers and 13% more than the nfet fingers.
* The output takes the inner strips, each shared by two fingers, so a finger's
* drain area is half a strip. An end finger's source is a whole end strip.

* bits 9 to 0, 269 fF to 18 fF
XPP9A bot_p9 dp9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XPP9B bot_p9 dp9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=0.522 pd=3.89 ps=3.89
XPP9C bot_p9 dp9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=0.522 pd=3.89 ps=3.89
XPP9D bot_p9 dp9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XNP9A bot_p9 dp9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XNP9B bot_p9 dp9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XNP9C bot_p9 dp9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XNP9D bot_p9 dp9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XPN9A bot_n9 dn9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XPN9B bot_n9 dn9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=0.522 pd=3.89 ps=3.89
XPN9C bot_n9 dn9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=0.522 pd=3.89 ps=3.89
XPN9D bot_n9 dn9 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XNN9A bot_n9 dn9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XNN9B bot_n9 dn9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XNN9C bot_n9 dn9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XNN9D bot_n9 dn9 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XPP8A bot_p8 dp8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XPP8B bot_p8 dp8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XNP8A bot_p8 dp8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XNP8B bot_p8 dp8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XPN8A bot_n8 dn8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XPN8B bot_n8 dn8 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=0.522 as=1.044 pd=3.89 ps=7.78
XNN8A bot_n8 dn8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XNN8B bot_n8 dn8 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.0693 as=0.1302 pd=0.75 ps=1.46
XPP7 bot_p7 dp7 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP7 bot_p7 dp7 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN7 bot_n7 dn7 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN7 bot_n7 dn7 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP6 bot_p6 dp6 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP6 bot_p6 dp6 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN6 bot_n6 dn6 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN6 bot_n6 dn6 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP5 bot_p5 dp5 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP5 bot_p5 dp5 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN5 bot_n5 dn5 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN5 bot_n5 dn5 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP4 bot_p4 dp4 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP4 bot_p4 dp4 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN4 bot_n4 dn4 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN4 bot_n4 dn4 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP3 bot_p3 dp3 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP3 bot_p3 dp3 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN3 bot_n3 dn3 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN3 bot_n3 dn3 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP2 bot_p2 dp2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP2 bot_p2 dp2 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN2 bot_n2 dn2 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN2 bot_n2 dn2 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP1 bot_p1 dp1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP1 bot_p1 dp1 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN1 bot_n1 dn1 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN1 bot_n1 dn1 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPP0 bot_p0 dp0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNP0 bot_p0 dp0 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPN0 bot_n0 dn0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt W=3.6 L=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XNN0 bot_n0 dn0 vrefn vrefn sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cdac_drv
