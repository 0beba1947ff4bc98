Sampler charge injection on the held top plates
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sampler.spice
.include ../spice/cdac_route.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.param vdd=1.8 dvdd=1.8

* supplies and reference rails, as in the converter's harness
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 10

* inputs through 100 ohm
* Differential 0, +0.6, -1.1, +1.1 and -0.6 V at 0.6 V common mode, one a sample,
* each changed in the hold before its sample.
vinp vinp_src 0 pwl(0 0.6 2.6u 0.6 2.601u 0.9 5.6u 0.9 5.601u 0.05 8.6u 0.05 8.601u 1.15
+ 11.6u 1.15 11.601u 0.3)
vinn vinn_src 0 pwl(0 0.6 2.6u 0.6 2.601u 0.3 5.6u 0.3 5.601u 1.15 8.6u 1.15 8.601u 0.05
+ 11.6u 0.05 11.601u 0.9)
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* sampling gate drive from one net, as in adc_top
* The net follows clk by 1 ns, as the control's flip-flop and bridge do. Each
* sample lasts 2 us and ends on a rising clk edge, where the latch enters reset.
vsmp smp_src 0 pwl(0 {dvdd} 2.001u {dvdd} 2.0012u 0 3.001u 0 3.0012u {dvdd}
+ 5.001u {dvdd} 5.0012u 0 6.001u 0 6.0012u {dvdd} 8.001u {dvdd} 8.0012u 0
+ 9.001u 0 9.0012u {dvdd} 11.001u {dvdd} 11.0012u 0 12.001u 0 12.0012u {dvdd}
+ 14.001u {dvdd} 14.0012u 0)
rsmp smp_src l_smp 1k
xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2

* latch clock through clkbuf_2, rising on whole microseconds
vclk clk_src 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
rclk clk_src clk 50
xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2

* array load on each side
* An AC run of the array's extraction at tt (signoff extract signoff/cdac.toml
* cdac), bottom plates held, gives 1026 fF from each top plate to avss and the
* bottom plates, 16.1 fF across the bridge and 243 fF from each bridge node to
* the rest. The capacitors are fixed, so they do not follow the corner's MIM spread.
ctop_p top_p 0 1026f
cbridge_p lsb_p top_p 16.1f
clsb_p lsb_p 0 243f
ctop_n top_n 0 1026f
cbridge_n lsb_n top_n 16.1f
clsb_n lsb_n 0 243f
xroute top_p top_n 0 cdac_route

* sampler under test
xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler

* preamp biased from vrefp, loaded by the latch and the decision buffer
* Its smp is held high, so it stays in its sampling state, with the gate charge
* linear in the plate. In the converter its tail switch closes on the same edge, and
* the step that this adds returns when the SAR brings the plates back, so it is not
* the sampler's own.
xpre top_p top_n pre_p pre_n vrefp dvdd avdd 0 preamp
xlatch pre_p pre_n clkc q qb avdd 0 latch
xcomp q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1

* tolerances
* The cubic is a small difference of nearly equal steps, so the tolerances are
* tightened. On the schematic at ff_hot, signoff's options alone gave -5.1e-5 and
* -7.4e-5 V/V^3 for 1 ns and 10 ns steps, and these give -7.6e-5 and -7.5e-5 with
* and without bypass.
.option vntol=1e-8 abstol=1e-15 chgtol=1e-18

.control
set num_threads=1
save v(top_p) v(top_n) v(vinp_src) v(vinn_src)
echo running five samples and their holds
tran 0.1n 14.5u 0 1n
let diff = v(top_p) - v(top_n)
let input = v(vinp_src) - v(vinn_src)
let error = diff - input
let lsb = 2.4 / 1024

* read the error against the input before and after each sampling edge
* The second reading comes 0.45 us after the edge, before the latch decides on the falling clk edge.
meas tran before_zero find error at=1.99u
meas tran error_zero find error at=2.45u
meas tran before_plus_0v6 find error at=4.99u
meas tran error_plus_0v6 find error at=5.45u
meas tran before_minus_1v1 find error at=7.99u
meas tran error_minus_1v1 find error at=8.45u
meas tran before_plus_1v1 find error at=10.99u
meas tran error_plus_1v1 find error at=11.45u
meas tran before_minus_0v6 find error at=13.99u
meas tran error_minus_0v6 find error at=14.45u

* turn each edge into a step in LSB
let step_zero_lsb = (error_zero - before_zero) / lsb
let step_plus_0v6_lsb = (error_plus_0v6 - before_plus_0v6) / lsb
let step_minus_1v1_lsb = (error_minus_1v1 - before_minus_1v1) / lsb
let step_plus_1v1_lsb = (error_plus_1v1 - before_plus_1v1) / lsb
let step_minus_0v6_lsb = (error_minus_0v6 - before_minus_0v6) / lsb
print step_zero_lsb step_plus_0v6_lsb step_minus_1v1_lsb step_plus_1v1_lsb step_minus_0v6_lsb

* take the largest step
let injection_lsb = abs(step_zero_lsb)
if abs(step_plus_0v6_lsb) > injection_lsb
  let injection_lsb = abs(step_plus_0v6_lsb)
end
if abs(step_minus_1v1_lsb) > injection_lsb
  let injection_lsb = abs(step_minus_1v1_lsb)
end
if abs(step_plus_1v1_lsb) > injection_lsb
  let injection_lsb = abs(step_plus_1v1_lsb)
end
if abs(step_minus_0v6_lsb) > injection_lsb
  let injection_lsb = abs(step_minus_0v6_lsb)
end
print injection_lsb

* fit the held error against the input as a cubic
* The inputs are symmetric about zero, so the odd terms of the least-squares cubic
* come from the odd parts at 0.6 and 1.1 V alone.
let error_zero_lsb = error_zero / lsb
let error_plus_0v6_lsb = error_plus_0v6 / lsb
let error_minus_1v1_lsb = error_minus_1v1 / lsb
let error_plus_1v1_lsb = error_plus_1v1 / lsb
let error_minus_0v6_lsb = error_minus_0v6 / lsb
print error_zero_lsb error_plus_0v6_lsb error_minus_1v1_lsb error_plus_1v1_lsb error_minus_0v6_lsb
let inner = 0.6
let outer = 1.1
let odd_inner = (error_plus_0v6 - error_minus_0v6) / 2
let odd_outer = (error_plus_1v1 - error_minus_1v1) / 2
let cubic_vv3 = (odd_outer / outer - odd_inner / inner) / (outer * outer - inner * inner)
let linear_vv = odd_inner / inner - cubic_vv3 * inner * inner
print linear_vv cubic_vv3
rusage totiter traniter trantime
.endc
.end
