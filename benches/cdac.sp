C-DAC with sampler, drivers and comparator load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sampler.spice
.include ../spice/cdac.spice
.include ../spice/cdac_route.spice
.include ../spice/cdac_drv.spice
.include ../spice/preamp.spice
.include ../spice/latch.spice
.param vdd=1.8 dvdd=1.8

* supplies and reference rails
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0

* inputs through 1 kohm
vinp vinp_src 0 pwl(0 0.62 10.2u 0.62 10.201u 0.05 19.7u 0.05 19.701u 1.15)
vinn vinn_src 0 pwl(0 0.58 10.2u 0.58 10.201u 1.15 19.7u 1.15 19.701u 0.05)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* sampling net and DAC code, one toggle per bit, then two full ramps
* Typed out by benches/cdac_bench_code.py: edit the script and rerun it.
vsmp smp_src 0 pwl(
+ 0 {dvdd} 4.0000u {dvdd} 4.0010u 0 10.5000u 0 10.5010u {dvdd} 14.5000u {dvdd} 14.5010u 0
+ 20.0000u 0 20.0010u {dvdd} 24.0000u {dvdd} 24.0010u 0)
vdp9 dp9_src 0 pwl(
+ 0 {dvdd} 4.5000u {dvdd} 4.5010u 0 4.7500u 0 4.7510u {dvdd} 15.0000u {dvdd} 15.0010u 0
+ 19.5000u 0 19.5010u {dvdd})
vdp8 dp8_src 0 pwl(
+ 0 0 5.0000u 0 5.0010u {dvdd} 5.2500u {dvdd} 5.2510u 0 24.5000u 0 24.5010u {dvdd}
+ 29.0000u {dvdd} 29.0010u 0)
vdp7 dp7_src 0 pwl(
+ 0 0 5.5000u 0 5.5010u {dvdd} 5.7500u {dvdd} 5.7510u 0 24.5000u 0 24.5010u {dvdd}
+ 29.0000u {dvdd} 29.0010u 0)
vdp6 dp6_src 0 pwl(
+ 0 0 6.0000u 0 6.0010u {dvdd} 6.2500u {dvdd} 6.2510u 0 24.5000u 0 24.5010u {dvdd}
+ 29.0000u {dvdd} 29.0010u 0)
vdp5 dp5_src 0 pwl(
+ 0 0 6.5000u 0 6.5010u {dvdd} 6.7500u {dvdd} 6.7510u 0 15.0000u 0 15.0010u {dvdd}
+ 19.5000u {dvdd} 19.5010u 0)
vdp4 dp4_src 0 pwl(
+ 0 0 7.0000u 0 7.0010u {dvdd} 7.2500u {dvdd} 7.2510u 0 24.5000u 0 24.5010u {dvdd}
+ 29.0000u {dvdd} 29.0010u 0)
vdp3 dp3_src 0 pwl(
+ 0 0 7.5000u 0 7.5010u {dvdd} 7.7500u {dvdd} 7.7510u 0 9.5000u 0 9.5010u {dvdd}
+ 9.7500u {dvdd} 9.7510u 0 17.2500u 0 17.2510u {dvdd} 19.5000u {dvdd} 19.5010u 0 26.7500u 0
+ 26.7510u {dvdd} 29.0000u {dvdd} 29.0010u 0)
vdp2 dp2_src 0 pwl(
+ 0 0 8.0000u 0 8.0010u {dvdd} 8.2500u {dvdd} 8.2510u 0 9.5000u 0 9.5010u {dvdd}
+ 9.7500u {dvdd} 9.7510u 0 16.2500u 0 16.2510u {dvdd} 17.2500u {dvdd} 17.2510u 0 18.2500u 0
+ 18.2510u {dvdd} 19.5000u {dvdd} 19.5010u 0 25.7500u 0 25.7510u {dvdd} 26.7500u {dvdd}
+ 26.7510u 0 27.7500u 0 27.7510u {dvdd} 29.0000u {dvdd} 29.0010u 0)
vdp1 dp1_src 0 pwl(
+ 0 0 8.5000u 0 8.5010u {dvdd} 8.7500u {dvdd} 8.7510u 0 9.5000u 0 9.5010u {dvdd}
+ 9.7500u {dvdd} 9.7510u 0 15.7500u 0 15.7510u {dvdd} 16.2500u {dvdd} 16.2510u 0 16.7500u 0
+ 16.7510u {dvdd} 17.2500u {dvdd} 17.2510u 0 17.7500u 0 17.7510u {dvdd} 18.2500u {dvdd}
+ 18.2510u 0 18.7500u 0 18.7510u {dvdd} 19.5000u {dvdd} 19.5010u 0 25.2500u 0
+ 25.2510u {dvdd} 25.7500u {dvdd} 25.7510u 0 26.2500u 0 26.2510u {dvdd} 26.7500u {dvdd}
+ 26.7510u 0 27.2500u 0 27.2510u {dvdd} 27.7500u {dvdd} 27.7510u 0 28.2500u 0
+ 28.2510u {dvdd} 29.0000u {dvdd} 29.0010u 0)
vdp0 dp0_src 0 pwl(
+ 0 0 9.0000u 0 9.0010u {dvdd} 9.2500u {dvdd} 9.2510u 0 9.5000u 0 9.5010u {dvdd}
+ 9.7500u {dvdd} 9.7510u 0 15.5000u 0 15.5010u {dvdd} 15.7500u {dvdd} 15.7510u 0 16.0000u 0
+ 16.0010u {dvdd} 16.2500u {dvdd} 16.2510u 0 16.5000u 0 16.5010u {dvdd} 16.7500u {dvdd}
+ 16.7510u 0 17.0000u 0 17.0010u {dvdd} 17.2500u {dvdd} 17.2510u 0 17.5000u 0
+ 17.5010u {dvdd} 17.7500u {dvdd} 17.7510u 0 18.0000u 0 18.0010u {dvdd} 18.2500u {dvdd}
+ 18.2510u 0 18.5000u 0 18.5010u {dvdd} 18.7500u {dvdd} 18.7510u 0 19.0000u 0
+ 19.0010u {dvdd} 19.5000u {dvdd} 19.5010u 0 25.0000u 0 25.0010u {dvdd} 25.2500u {dvdd}
+ 25.2510u 0 25.5000u 0 25.5010u {dvdd} 25.7500u {dvdd} 25.7510u 0 26.0000u 0
+ 26.0010u {dvdd} 26.2500u {dvdd} 26.2510u 0 26.5000u 0 26.5010u {dvdd} 26.7500u {dvdd}
+ 26.7510u 0 27.0000u 0 27.0010u {dvdd} 27.2500u {dvdd} 27.2510u 0 27.5000u 0
+ 27.5010u {dvdd} 27.7500u {dvdd} 27.7510u 0 28.0000u 0 28.0010u {dvdd} 28.2500u {dvdd}
+ 28.2510u 0 28.5000u 0 28.5010u {dvdd} 29.0000u {dvdd} 29.0010u 0)
vdn9 dn9_src 0 pwl(
+ 0 0 4.5000u 0 4.5010u {dvdd} 4.7500u {dvdd} 4.7510u 0 15.0000u 0 15.0010u {dvdd}
+ 19.5000u {dvdd} 19.5010u 0)
vdn8 dn8_src 0 pwl(
+ 0 {dvdd} 5.0000u {dvdd} 5.0010u 0 5.2500u 0 5.2510u {dvdd} 24.5000u {dvdd} 24.5010u 0
+ 29.0000u 0 29.0010u {dvdd})
vdn7 dn7_src 0 pwl(
+ 0 {dvdd} 5.5000u {dvdd} 5.5010u 0 5.7500u 0 5.7510u {dvdd} 24.5000u {dvdd} 24.5010u 0
+ 29.0000u 0 29.0010u {dvdd})
vdn6 dn6_src 0 pwl(
+ 0 {dvdd} 6.0000u {dvdd} 6.0010u 0 6.2500u 0 6.2510u {dvdd} 24.5000u {dvdd} 24.5010u 0
+ 29.0000u 0 29.0010u {dvdd})
vdn5 dn5_src 0 pwl(
+ 0 {dvdd} 6.5000u {dvdd} 6.5010u 0 6.7500u 0 6.7510u {dvdd} 15.0000u {dvdd} 15.0010u 0
+ 19.5000u 0 19.5010u {dvdd})
vdn4 dn4_src 0 pwl(
+ 0 {dvdd} 7.0000u {dvdd} 7.0010u 0 7.2500u 0 7.2510u {dvdd} 24.5000u {dvdd} 24.5010u 0
+ 29.0000u 0 29.0010u {dvdd})
vdn3 dn3_src 0 pwl(
+ 0 {dvdd} 7.5000u {dvdd} 7.5010u 0 7.7500u 0 7.7510u {dvdd} 9.5000u {dvdd} 9.5010u 0
+ 9.7500u 0 9.7510u {dvdd} 17.2500u {dvdd} 17.2510u 0 19.5000u 0 19.5010u {dvdd}
+ 26.7500u {dvdd} 26.7510u 0 29.0000u 0 29.0010u {dvdd})
vdn2 dn2_src 0 pwl(
+ 0 {dvdd} 8.0000u {dvdd} 8.0010u 0 8.2500u 0 8.2510u {dvdd} 9.5000u {dvdd} 9.5010u 0
+ 9.7500u 0 9.7510u {dvdd} 16.2500u {dvdd} 16.2510u 0 17.2500u 0 17.2510u {dvdd}
+ 18.2500u {dvdd} 18.2510u 0 19.5000u 0 19.5010u {dvdd} 25.7500u {dvdd} 25.7510u 0
+ 26.7500u 0 26.7510u {dvdd} 27.7500u {dvdd} 27.7510u 0 29.0000u 0 29.0010u {dvdd})
vdn1 dn1_src 0 pwl(
+ 0 {dvdd} 8.5000u {dvdd} 8.5010u 0 8.7500u 0 8.7510u {dvdd} 9.5000u {dvdd} 9.5010u 0
+ 9.7500u 0 9.7510u {dvdd} 15.7500u {dvdd} 15.7510u 0 16.2500u 0 16.2510u {dvdd}
+ 16.7500u {dvdd} 16.7510u 0 17.2500u 0 17.2510u {dvdd} 17.7500u {dvdd} 17.7510u 0
+ 18.2500u 0 18.2510u {dvdd} 18.7500u {dvdd} 18.7510u 0 19.5000u 0 19.5010u {dvdd}
+ 25.2500u {dvdd} 25.2510u 0 25.7500u 0 25.7510u {dvdd} 26.2500u {dvdd} 26.2510u 0
+ 26.7500u 0 26.7510u {dvdd} 27.2500u {dvdd} 27.2510u 0 27.7500u 0 27.7510u {dvdd}
+ 28.2500u {dvdd} 28.2510u 0 29.0000u 0 29.0010u {dvdd})
vdn0 dn0_src 0 pwl(
+ 0 {dvdd} 9.0000u {dvdd} 9.0010u 0 9.2500u 0 9.2510u {dvdd} 9.5000u {dvdd} 9.5010u 0
+ 9.7500u 0 9.7510u {dvdd} 15.5000u {dvdd} 15.5010u 0 15.7500u 0 15.7510u {dvdd}
+ 16.0000u {dvdd} 16.0010u 0 16.2500u 0 16.2510u {dvdd} 16.5000u {dvdd} 16.5010u 0
+ 16.7500u 0 16.7510u {dvdd} 17.0000u {dvdd} 17.0010u 0 17.2500u 0 17.2510u {dvdd}
+ 17.5000u {dvdd} 17.5010u 0 17.7500u 0 17.7510u {dvdd} 18.0000u {dvdd} 18.0010u 0
+ 18.2500u 0 18.2510u {dvdd} 18.5000u {dvdd} 18.5010u 0 18.7500u 0 18.7510u {dvdd}
+ 19.0000u {dvdd} 19.0010u 0 19.5000u 0 19.5010u {dvdd} 25.0000u {dvdd} 25.0010u 0
+ 25.2500u 0 25.2510u {dvdd} 25.5000u {dvdd} 25.5010u 0 25.7500u 0 25.7510u {dvdd}
+ 26.0000u {dvdd} 26.0010u 0 26.2500u 0 26.2510u {dvdd} 26.5000u {dvdd} 26.5010u 0
+ 26.7500u 0 26.7510u {dvdd} 27.0000u {dvdd} 27.0010u 0 27.2500u 0 27.2510u {dvdd}
+ 27.5000u {dvdd} 27.5010u 0 27.7500u 0 27.7510u {dvdd} 28.0000u {dvdd} 28.0010u 0
+ 28.2500u 0 28.2510u {dvdd} 28.5000u {dvdd} 28.5010u 0 29.0000u 0 29.0010u {dvdd})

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
rdp3 dp3_src dp3_in 1k
xbdp3 dp3_in 0 0 dvdd dvdd dp3 sky130_fd_sc_hd__buf_1
rdp2 dp2_src dp2_in 1k
xbdp2 dp2_in 0 0 dvdd dvdd dp2 sky130_fd_sc_hd__buf_1
rdp1 dp1_src dp1_in 1k
xbdp1 dp1_in 0 0 dvdd dvdd dp1 sky130_fd_sc_hd__buf_1
rdp0 dp0_src dp0_in 1k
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
rdn3 dn3_src dn3_in 1k
xbdn3 dn3_in 0 0 dvdd dvdd dn3 sky130_fd_sc_hd__buf_1
rdn2 dn2_src dn2_in 1k
xbdn2 dn2_in 0 0 dvdd dvdd dn2 sky130_fd_sc_hd__buf_1
rdn1 dn1_src dn1_in 1k
xbdn1 dn1_in 0 0 dvdd dvdd dn1 sky130_fd_sc_hd__buf_1
rdn0 dn0_src dn0_in 1k
xbdn0 dn0_in 0 0 dvdd dvdd dn0 sky130_fd_sc_hd__buf_1

* sampling gate drive from one net, as in adc_top
rsmp smp_src l_smp 1k
xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2

* latch clock through clkbuf_2, as in adc_top
* Codes change every 250 ns. The clock rises 20 ns before each change and falls
* 205 ns after it, so every measure below falls in the reset phase, where the
* converter senses the settled plates, and the latch fires once a step.
vclk clk_src 0 pulse(0 {dvdd} 230n 1n 1n 224n 250n)
rclk clk_src clk 50
xclkc clk 0 0 dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2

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
save v(top_p) v(top_n) v(lsb_p) v(lsb_n) v(bot_p9) v(bot_n9) v(dp9_in) v(dn9_in) v(dvdd) v(vrefp)

* check the operating point while sampling
echo checking the operating point with the sampler alone
op
let op_top_p = v(top_p)
let op_top_n = v(top_n)
let op_lsb_p = v(lsb_p)
let op_lsb_n = v(lsb_n)
print op_top_p op_top_n op_lsb_p op_lsb_n

echo running bit toggles and two full ramps
tran 1n 29.2u 0 2n
let diff = v(top_p) - v(top_n)
let lsb = 2 * v(vrefp)[0] / 1024

* measure each bit weight
meas tran before_b9 find diff at=4.490u
meas tran after_b9 find diff at=4.700u
let weight_b9 = (after_b9 - before_b9) / lsb
meas tran before_b8 find diff at=4.990u
meas tran after_b8 find diff at=5.200u
let weight_b8 = (before_b8 - after_b8) / lsb
meas tran before_b7 find diff at=5.490u
meas tran after_b7 find diff at=5.700u
let weight_b7 = (before_b7 - after_b7) / lsb
meas tran before_b6 find diff at=5.990u
meas tran after_b6 find diff at=6.200u
let weight_b6 = (before_b6 - after_b6) / lsb
meas tran before_b5 find diff at=6.490u
meas tran after_b5 find diff at=6.700u
let weight_b5 = (before_b5 - after_b5) / lsb
meas tran before_b4 find diff at=6.990u
meas tran after_b4 find diff at=7.200u
let weight_b4 = (before_b4 - after_b4) / lsb
meas tran before_b3 find diff at=7.490u
meas tran after_b3 find diff at=7.700u
let weight_b3 = (before_b3 - after_b3) / lsb
meas tran before_b2 find diff at=7.990u
meas tran after_b2 find diff at=8.200u
let weight_b2 = (before_b2 - after_b2) / lsb
meas tran before_b1 find diff at=8.490u
meas tran after_b1 find diff at=8.700u
let weight_b1 = (before_b1 - after_b1) / lsb
meas tran before_b0 find diff at=8.990u
meas tran after_b0 find diff at=9.200u
let weight_b0 = (before_b0 - after_b0) / lsb
meas tran before_group find diff at=9.490u
meas tran after_group find diff at=9.700u
let lsb_span = (before_group - after_group) / lsb
print weight_b9 weight_b8 weight_b7 weight_b6 weight_b5
print weight_b4 weight_b3 weight_b2 weight_b1 weight_b0
let lsb_span_units = lsb_span / weight_b4
let lsb_span_err_pct = 100 * (lsb_span_units / 0.9375 - 1)
let full_scale_vppd = (weight_b9 + weight_b8 + weight_b7 + weight_b6 + weight_b5 + weight_b4 + weight_b3 + weight_b2 + weight_b1 + weight_b0) * lsb
let fs_shrink_pct = 100 * (1 - full_scale_vppd / (2 * v(vrefp)[0]))
print lsb_span lsb_span_units lsb_span_err_pct full_scale_vppd fs_shrink_pct

* time the MSB plate from the buffer input edge to 1/4 LSB
let half = v(dvdd)[0] / 2
meas tran edge_p when v(dp9_in)=$&half fall=1
meas tran edge_n when v(dn9_in)=$&half rise=1
meas tran final_p find v(bot_p9) at=4.7u
meas tran final_n find v(bot_n9) at=4.7u
let band = lsb / 4
let window = (time gt 4.45u) * (time lt 4.7u)
let late_p = vecmax(time * window * (abs(v(bot_p9) - final_p) gt band))
let late_n = vecmax(time * window * (abs(v(bot_n9) - final_n) gt band))
let settle_p_ns = (late_p - edge_p) * 1e9
let settle_n_ns = (late_n - edge_n) * 1e9
let settle_msb_ns = settle_p_ns
if settle_n_ns > settle_p_ns
  let settle_msb_ns = settle_n_ns
end
print settle_p_ns settle_n_ns settle_msb_ns

* find the LSB-side node extremes over both ramps
meas tran low_p_a min v(lsb_p) from=15u to=19.4u
meas tran low_p_b min v(lsb_p) from=24.5u to=28.9u
meas tran high_n_a max v(lsb_n) from=15u to=19.4u
meas tran high_n_b max v(lsb_n) from=24.5u to=28.9u
let lsb_p_min = low_p_a
if low_p_b < low_p_a
  let lsb_p_min = low_p_b
end
let lsb_n_max = high_n_a
if high_n_b > high_n_a
  let lsb_n_max = high_n_b
end
print low_p_a low_p_b high_n_a high_n_b lsb_p_min lsb_n_max
.endc
.end
