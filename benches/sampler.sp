Sampler settling and droop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sampler.spice
.include ../spice/cdac.spice
.include ../spice/cdac_route.spice
.include ../spice/cdac_drv.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.param vdd=1.8 dvdd=1.8

* Typed out by benches/sampler_bench.py: edit the script and rerun it.

* supplies and reference rails
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0

* inputs through 1 kohm, each measured sample preceded by one at the far rail
vinp vinp_src 0 pwl(
+ 0 0.6 0.0100u 0.6 0.0110u 1.2 1.6000u 1.2 1.6010u 0 7.6000u 0 7.6010u 0.9 12.0100u 0.9
+ 12.0110u 0 13.6000u 0 13.6010u 1.1 18.0100u 1.1 18.0110u 0 19.6000u 0 19.6010u 1.2
+ 24.0100u 1.2 24.0110u 0)
vinn vinn_src 0 pwl(
+ 0 0.6 0.0100u 0.6 0.0110u 0 1.6000u 0 1.6010u 1.2 7.6000u 1.2 7.6010u 0.3 12.0100u 0.3
+ 12.0110u 1.2 13.6000u 1.2 13.6010u 0.1 18.0100u 0.1 18.0110u 1.2 19.6000u 1.2 19.6010u 0
+ 24.0100u 0 24.0110u 1.2)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* sampling gate drive from one net, as in adc_top
vsmp smp_src 0 pwl(
+ 0 0 0.1000u 0 0.1010u {dvdd} 1.5000u {dvdd} 1.5010u 0 1.7000u 0 1.7010u {dvdd}
+ 5.7000u {dvdd} 5.7010u 0 6.1000u 0 6.1010u {dvdd} 7.5000u {dvdd} 7.5010u 0 7.7000u 0
+ 7.7010u {dvdd} 11.7000u {dvdd} 11.7010u 0 12.1000u 0 12.1010u {dvdd} 13.5000u {dvdd}
+ 13.5010u 0 13.7000u 0 13.7010u {dvdd} 17.7000u {dvdd} 17.7010u 0 18.1000u 0
+ 18.1010u {dvdd} 19.5000u {dvdd} 19.5010u 0 19.7000u 0 19.7010u {dvdd} 23.7000u {dvdd}
+ 23.7010u 0 24.7000u 0 24.7010u {dvdd} 28.7000u {dvdd} 28.7010u 0)
rsmp smp_src l_smp 1k
xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2

* latch clock through clkbuf_2, as in adc_top
* Rising edges at 0.7 us past each microsecond, where each measured sample
* phase opens and closes, as a conversion's sample phase does.
vclk clk_src 0 pulse(0 {dvdd} 0.7u 1n 1n 499n 1u)
rclk clk_src clk 50
xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2

* DAC code, reset while sampling, then bit 9 cleared and the ramp at 15 for the hold
vdp9 dp9_src 0 pwl(
+ 0 {dvdd} 29.7200u {dvdd} 29.7210u 0)
vdn9 dn9_src 0 pwl(
+ 0 0 29.7200u 0 29.7210u {dvdd})
vdp8 dp8_src 0 0
vdn8 dn8_src 0 {dvdd}
vdp7 dp7_src 0 0
vdn7 dn7_src 0 {dvdd}
vdp6 dp6_src 0 0
vdn6 dn6_src 0 {dvdd}
vdp5 dp5_src 0 0
vdn5 dn5_src 0 {dvdd}
vdp4 dp4_src 0 0
vdn4 dn4_src 0 {dvdd}
vlsbp lsbp_src 0 pwl(
+ 0 0 29.7200u 0 29.7210u {dvdd})
vlsbn lsbn_src 0 pwl(
+ 0 {dvdd} 29.7200u {dvdd} 29.7210u 0)

* code buffers
rdp9 dp9_src dp9_in 1k
xbdp9 dp9_in 0 0 dvdd dvdd dp9 sky130_fd_sc_hd__buf_1
rdp8 dp8_src dp8_in 1k
xbdp8 dp8_in 0 0 dvdd dvdd dp8 sky130_fd_sc_hd__buf_1
rdp7 dp7_src dp7_in 1k
xbdp7 dp7_in 0 0 dvdd dvdd dp7 sky130_fd_sc_hd__buf_1
rdp6 dp6_src dp6_in 1k
xbdp6 dp6_in 0 0 dvdd dvdd dp6 sky130_fd_sc_hd__buf_1
rdp5 dp5_src dp5_in 1k
xbdp5 dp5_in 0 0 dvdd dvdd dp5 sky130_fd_sc_hd__buf_1
rdp4 dp4_src dp4_in 1k
xbdp4 dp4_in 0 0 dvdd dvdd dp4 sky130_fd_sc_hd__buf_1
rdp3 lsbp_src dp3_in 1k
xbdp3 dp3_in 0 0 dvdd dvdd dp3 sky130_fd_sc_hd__buf_1
rdp2 lsbp_src dp2_in 1k
xbdp2 dp2_in 0 0 dvdd dvdd dp2 sky130_fd_sc_hd__buf_1
rdp1 lsbp_src dp1_in 1k
xbdp1 dp1_in 0 0 dvdd dvdd dp1 sky130_fd_sc_hd__buf_1
rdp0 lsbp_src dp0_in 1k
xbdp0 dp0_in 0 0 dvdd dvdd dp0 sky130_fd_sc_hd__buf_1
rdn9 dn9_src dn9_in 1k
xbdn9 dn9_in 0 0 dvdd dvdd dn9 sky130_fd_sc_hd__buf_1
rdn8 dn8_src dn8_in 1k
xbdn8 dn8_in 0 0 dvdd dvdd dn8 sky130_fd_sc_hd__buf_1
rdn7 dn7_src dn7_in 1k
xbdn7 dn7_in 0 0 dvdd dvdd dn7 sky130_fd_sc_hd__buf_1
rdn6 dn6_src dn6_in 1k
xbdn6 dn6_in 0 0 dvdd dvdd dn6 sky130_fd_sc_hd__buf_1
rdn5 dn5_src dn5_in 1k
xbdn5 dn5_in 0 0 dvdd dvdd dn5 sky130_fd_sc_hd__buf_1
rdn4 dn4_src dn4_in 1k
xbdn4 dn4_in 0 0 dvdd dvdd dn4 sky130_fd_sc_hd__buf_1
rdn3 lsbn_src dn3_in 1k
xbdn3 dn3_in 0 0 dvdd dvdd dn3 sky130_fd_sc_hd__buf_1
rdn2 lsbn_src dn2_in 1k
xbdn2 dn2_in 0 0 dvdd dvdd dn2 sky130_fd_sc_hd__buf_1
rdn1 lsbn_src dn1_in 1k
xbdn1 dn1_in 0 0 dvdd dvdd dn1 sky130_fd_sc_hd__buf_1
rdn0 lsbn_src dn0_in 1k
xbdn0 dn0_in 0 0 dvdd dvdd dn0 sky130_fd_sc_hd__buf_1

* blocks under test
xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler
xdac top_p top_n lsb_p lsb_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 cdac
* wiring outside the array
xroute top_p top_n 0 cdac_route
xdrv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp vrefn cdac_drv

* preamp biased from vrefp, loaded by the latch and the decision buffer
xpre top_p top_n pre_p pre_n vrefp smp avdd 0 preamp
xlatch pre_p pre_n clkc q qb avdd 0 latch
xcomp q 0 0 dvdd dvdd comp sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(top_p) v(top_n) v(vinp) v(vinn) v(vrefp)
echo running four sample phases and one hold
tran 2n 52.2u 0 20n
let diff = v(top_p) - v(top_n)
let input = v(vinp) - v(vinn)
let error = diff - input
let lsb = 2 * v(vrefp)[0] / 1024

* measure the error at the end of each 4 us sample
meas tran error_0v0 find error at=5.690u
let settle_err_0v0 = abs(error_0v0) / lsb
meas tran error_0v9 find error at=11.690u
let settle_err_0v9 = abs(error_0v9) / lsb
meas tran error_1v1 find error at=17.690u
let settle_err_1v1 = abs(error_1v1) / lsb
meas tran error_1v2 find error at=23.690u
let settle_err_1v2 = abs(error_1v2) / lsb
let settle_err_lsb = settle_err_0v0
if settle_err_0v9 > settle_err_lsb
  let settle_err_lsb = settle_err_0v9
end
if settle_err_1v1 > settle_err_lsb
  let settle_err_lsb = settle_err_1v1
end
if settle_err_1v2 > settle_err_lsb
  let settle_err_lsb = settle_err_1v2
end
print settle_err_0v0 settle_err_0v9 settle_err_1v1 settle_err_1v2 settle_err_lsb

* measure injection at the sampling edge and droop over the 22 us hold
meas tran held find diff at=28.690u
meas tran released find diff at=29.150u
meas tran hold_start find diff at=30.150u
meas tran hold_end find diff at=52.150u
let injection_lsb = (released - held) / lsb
let droop_lsb = abs(hold_end - hold_start) / lsb
print injection_lsb droop_lsb
.endc
.end
