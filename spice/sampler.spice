* Top-plate sampler

.subckt sampler vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd avss

* top-plate gates
* Minimum width gives 45 kohm worst case at ss_cold, a tenth of what 4 us allows,
* and keeps charge injection small. The nfet is drawn at L=0.6 to cut its Vgs=0
* leakage at ff_hot, which sets the droop when a plate sits 0.6 V from its input.
XNTP top_p smp vinp avss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTP top_p smp_b vinp avdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNTN top_n smp vinn avss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTN top_n smp_b vinn avdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LSB-side gates
* These tie the bridge nodes to the reference rails, not to the inputs. A node
* sampled near 0 V would be pulled about 1.1 V below ground by the ramp and turn on
* its own nfet. Minimum size settles the 246 fF node in about 11 ns, and its
* junction is counted in the bridge parasitic.
XNLP lsb_p smp vrefp avss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLP lsb_p smp_b vrefp avdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNLN lsb_n smp vrefn avss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPLN lsb_n smp_b vrefn avdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sampler
