* Resistively loaded preamplifier

.subckt preamp inp inn outp outn vrefp smp avdd avss

* input pair
* pfet_01v8_lvt W=4 L=0.5: gm/ID 15 at 0.75 uA a side, Cgg 5 fF on each top plate
* The gate area is kept small for the charge it leaves on the top plates.
* The bulk is tied to the source to avoid body effect on headroom at ss_cold.
XM1 outn inp tail_p tail_p sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp inn tail_n tail_n sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
* four 140 kohm res_high_po units a side give 562 kohm, 0.42 V output common mode at 0.75 uA
XRP1 outp lp1 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRP2 lp1 lp2 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRP3 lp2 lp3 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRP4 lp3 avss avss sky130_fd_pr__res_high_po W=0.35 L=150
XRN1 outn ln1 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRN2 ln1 ln2 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRN3 ln2 ln3 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRN4 ln3 avss avss sky130_fd_pr__res_high_po W=0.35 L=150

* tail, six pfet_01v8 units of W=4 L=2, three to each input's source
* Each unit carries 0.24 uA at gm/ID 17, so the tail stays saturated down to 0.15 V Vsd.
XMT1 tail_p biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail_p biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail_p biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail_n biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail_n biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 tail_n biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail switch and output clamps, while sampling
* With the sources apart, each input follows its top plate at a fixed current, and
* with the outputs clamped to avss the lowest plate still leaves its pfet saturated,
* so the gate charge sampled with the input is linear in it. The shared tail turned
* one side off at large inputs and put a cubic of 1.56e-3 V/V^3 on the sampled
* difference at tt. Both let go as smp falls, once the sampler has opened.
* The pfet_01v8 switch at W=4 L=0.15 costs 4 % of the gain, its body at avdd.
XMS tail_p smp tail_n avdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 outp smp avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 outn smp avss avss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet diode, one tail unit
XMP0 biasp biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nfet mirror 1:2, nfet_01v8_lvt W=2 L=2 units
* The diode runs in weak inversion (Vgs 0.46 V), so the reference hardly moves with Vth.
XMN0 biasp biasn avss avss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 biasn biasn avss avss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 biasn biasn avss avss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias resistor from vrefp
* Eleven load units (1.55 Mohm) set 0.48 uA, so the output common mode is a resistor ratio.
XRB1 vrefp rb1 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB2 rb1 rb2 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB3 rb2 rb3 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB4 rb3 rb4 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB5 rb4 rb5 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB6 rb5 rb6 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB7 rb6 rb7 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB8 rb7 rb8 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB9 rb8 rb9 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB10 rb9 rb10 avss sky130_fd_pr__res_high_po W=0.35 L=150
XRB11 rb10 biasn avss sky130_fd_pr__res_high_po W=0.35 L=150

* differential output load
* Two cap_mim_m3_1 of about 12 fF, one each way round so both outputs see the same
* bottom plate, put 25 fF across the outputs. That narrows the noise bandwidth to
* 4 to 8 MHz over the corners, and the outputs still settle well inside the 480 ns
* before the latch fires.
XCL1 outp outn sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
XCL2 outn outp sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3

* estimated wire load on each output, routed to the latch
CWP outp avss 5f
CWN outn avss 5f

.ends preamp
