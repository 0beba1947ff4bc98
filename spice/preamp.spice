* Resistively loaded preamplifier

.subckt preamp inp inn outp outn vrefp smp avdd avss

* input pair
* pfet_01v8_lvt W=4 L=0.5: gm/ID 15 at 0.75 uA a side, Cgg 5 fF on each top plate
* The gate area is kept small for the charge it leaves on the top plates.
* The bulk is tied to the source to avoid body effect on headroom at ss_cold.
* Each device is drawn as two W=2 halves of a common-centroid quad.
XM1A outn inp tail_p tail_p sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B outn inp tail_p tail_p sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2A outp inn tail_n tail_n sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2B outp inn tail_n tail_n sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loads
* four 150 kohm res_high_po units a side give 601 kohm, 0.43 V output common mode at 0.72 uA
* Each unit is drawn as three L=49.35 strips in series. Their two extra heads make up for
* the 1.95 um of body left out, so a unit keeps its 150.2 kohm at tt.
XRP1A outp lp1a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP1B lp1a lp1b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP1C lp1b lp1 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP2A lp1 lp2a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP2B lp2a lp2b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP2C lp2b lp2 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP3A lp2 lp3a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP3B lp3a lp3b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP3C lp3b lp3 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP4A lp3 lp4a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP4B lp4a lp4b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRP4C lp4b avss avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN1A outn ln1a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN1B ln1a ln1b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN1C ln1b ln1 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN2A ln1 ln2a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN2B ln2a ln2b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN2C ln2b ln2 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN3A ln2 ln3a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN3B ln3a ln3b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN3C ln3b ln3 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN4A ln3 ln4a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN4B ln4a ln4b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRN4C ln4b avss avss sky130_fd_pr__res_high_po W=0.35 L=49.35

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
* Eleven load units (1.65 Mohm) set 0.45 uA, so the output common mode is a resistor ratio.
XRB1A vrefp rb1a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB1B rb1a rb1b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB1C rb1b rb1 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB2A rb1 rb2a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB2B rb2a rb2b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB2C rb2b rb2 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB3A rb2 rb3a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB3B rb3a rb3b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB3C rb3b rb3 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB4A rb3 rb4a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB4B rb4a rb4b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB4C rb4b rb4 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB5A rb4 rb5a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB5B rb5a rb5b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB5C rb5b rb5 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB6A rb5 rb6a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB6B rb6a rb6b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB6C rb6b rb6 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB7A rb6 rb7a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB7B rb7a rb7b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB7C rb7b rb7 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB8A rb7 rb8a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB8B rb8a rb8b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB8C rb8b rb8 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB9A rb8 rb9a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB9B rb9a rb9b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB9C rb9b rb9 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB10A rb9 rb10a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB10B rb10a rb10b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB10C rb10b rb10 avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB11A rb10 rb11a avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB11B rb11a rb11b avss sky130_fd_pr__res_high_po W=0.35 L=49.35
XRB11C rb11b biasn avss sky130_fd_pr__res_high_po W=0.35 L=49.35

* differential output load
* Two cap_mim_m3_1 of about 9.5 fF, the smallest that the kit draws, one each way
* round so both outputs see the same bottom plate, put 19 fF across the outputs.
* With the drawn wiring that narrows the noise bandwidth to 3 to 6 MHz, and the
* outputs still settle inside the 400 ns of the decision row at ss_cold (25 fF and
* the wiring took the bench's 300 ns step there).
XCL1 outp outn sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0
XCL2 outn outp sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0

.ends preamp
