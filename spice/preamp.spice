* Resistively loaded preamplifier

.subckt preamp inp inn outp outn vrefp avdd avss

* input pair
* pfet_01v8_lvt W=4 L=0.5: gm/ID 15 at 0.75 uA a side, Cgg 5 fF on each top plate
* The gate charge is sampled with the input and is not linear in it, so the gate
* area is kept small. W=8 L=0.75 bent the transfer by 0.9 LSB at ff_hot.
* The bulk is tied to the common source to avoid body effect on headroom at ss_cold.
XM1 outn inp tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 outp inn tail tail sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* tail, six pfet_01v8 units of W=4 L=2
* Each unit carries 0.24 uA at gm/ID 17, so the tail stays saturated down to 0.15 V Vsd.
XMT1 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6 tail biasp avdd avdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

* estimated wire load on each output, routed to the latch
CWP outp avss 5f
CWN outn avss 5f

.ends preamp
