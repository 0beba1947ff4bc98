C-DAC bottom-plate drivers loaded by the array
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sampler.spice
.include ../spice/cdac.spice
.include ../spice/cdac_route.spice
.include ../spice/preamp.spice
.include ../spice/cdac_drv.spice
.param vdd=1.8 dvdd=1.8

* supplies and reference rails
* The drivers take vrefp through vmeter, so the current it reads is theirs alone.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp vrefp 0 1.2
vrefn vrefn 0 0
vmeter vrefp vrefp_drv 0

* inputs through 1 kohm
vinp vinp_src 0 0.62
vinn vinn_src 0 0.58
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* sampling net and DAC code
* The sources stand in for the control's bridge and its 0.2 ns edges. The code
* starts at reset (bit 9 set), steps to a search trial at 300 ns (bit 9 cleared,
* bit 8 set), sets bits 7 to 0 at 600 ns and returns to reset at 700 ns. The
* converter turns the sampler on with that last step, but here it stays off, so
* bit 9 swings against every other bit behind floating top plates. That is the
* heaviest load its driver meets.
vsmp l_smp 0 pwl(0 {dvdd} 200n {dvdd} 200.2n 0)
vdp9 dp9_in 0 pwl(0 {dvdd} 300n {dvdd} 300.2n 0 700n 0 700.2n {dvdd})
vdn9 dn9_in 0 pwl(0 0 300n 0 300.2n {dvdd} 700n {dvdd} 700.2n 0)
vdp8 dp8_in 0 pwl(0 0 300n 0 300.2n {dvdd} 700n {dvdd} 700.2n 0)
vdn8 dn8_in 0 pwl(0 {dvdd} 300n {dvdd} 300.2n 0 700n 0 700.2n {dvdd})
vdplow dp_low_in 0 pwl(0 0 600n 0 600.2n {dvdd} 700n {dvdd} 700.2n 0)
vdnlow dn_low_in 0 pwl(0 {dvdd} 600n {dvdd} 600.2n 0 700n 0 700.2n {dvdd})

* code buffers, as in adc_top
xbp9 dp9_in 0 0 dvdd dvdd dp9 sky130_fd_sc_hd__buf_1
xbp8 dp8_in 0 0 dvdd dvdd dp8 sky130_fd_sc_hd__buf_1
xbp7 dp_low_in 0 0 dvdd dvdd dp7 sky130_fd_sc_hd__buf_1
xbp6 dp_low_in 0 0 dvdd dvdd dp6 sky130_fd_sc_hd__buf_1
xbp5 dp_low_in 0 0 dvdd dvdd dp5 sky130_fd_sc_hd__buf_1
xbp4 dp_low_in 0 0 dvdd dvdd dp4 sky130_fd_sc_hd__buf_1
xbp3 dp_low_in 0 0 dvdd dvdd dp3 sky130_fd_sc_hd__buf_1
xbp2 dp_low_in 0 0 dvdd dvdd dp2 sky130_fd_sc_hd__buf_1
xbp1 dp_low_in 0 0 dvdd dvdd dp1 sky130_fd_sc_hd__buf_1
xbp0 dp_low_in 0 0 dvdd dvdd dp0 sky130_fd_sc_hd__buf_1
xbn9 dn9_in 0 0 dvdd dvdd dn9 sky130_fd_sc_hd__buf_1
xbn8 dn8_in 0 0 dvdd dvdd dn8 sky130_fd_sc_hd__buf_1
xbn7 dn_low_in 0 0 dvdd dvdd dn7 sky130_fd_sc_hd__buf_1
xbn6 dn_low_in 0 0 dvdd dvdd dn6 sky130_fd_sc_hd__buf_1
xbn5 dn_low_in 0 0 dvdd dvdd dn5 sky130_fd_sc_hd__buf_1
xbn4 dn_low_in 0 0 dvdd dvdd dn4 sky130_fd_sc_hd__buf_1
xbn3 dn_low_in 0 0 dvdd dvdd dn3 sky130_fd_sc_hd__buf_1
xbn2 dn_low_in 0 0 dvdd dvdd dn2 sky130_fd_sc_hd__buf_1
xbn1 dn_low_in 0 0 dvdd dvdd dn1 sky130_fd_sc_hd__buf_1
xbn0 dn_low_in 0 0 dvdd dvdd dn0 sky130_fd_sc_hd__buf_1

* sampling gate drive from one net, as in adc_top
xsmp l_smp 0 0 dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp 0 0 dvdd dvdd smp_b sky130_fd_sc_hd__inv_2

* drivers under test
xdrv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp_drv vrefn cdac_drv

* array and its top-plate load, as in adc_top
* The preamp stands for the comparator's input capacitance on the top plates.
xs vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd 0 sampler
xdac top_p top_n lsb_p lsb_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 0 cdac
xroute top_p top_n 0 cdac_route
xpre top_p top_n pre_p pre_n vrefp smp avdd 0 preamp

.control
set num_threads=1
save v(bot_p9) v(bot_n9) v(dp9_in) v(dn9_in) v(dvdd) v(vrefp) v(vrefn) i(vmeter)

* Run it under signoff, whose options set reltol=1e-4. At ngspice's default of
* 1e-3 the trapezoidal rule leaves a false tail of 0.3 mV on the held plates,
* which moved the figure at tt from 2.5 to 6.0 ns.
echo running the search step and the return to reset
tran 0.1n 950n 0 0.5n

* set the settling band
let swing = v(vrefp)[0] - v(vrefn)[0]
let lsb = 2 * swing / 1024
let band = lsb / 4
let half = v(dvdd)[0] / 2
print lsb band

* time the search step, P plate rising and N plate falling
* Every measure starts at a value that fails the figure, because a failed
* measure keeps the value it had. A plate must start more than half a swing from
* its new rail and end inside its band, and the figure is taken from its last
* entry into the band.
let edge_p_search = -1
let entry_p_search = -1
let start_p_search = -1
let end_p_search = 1
let error_p_search = abs(v(bot_p9) - v(vrefp)) - band
meas tran edge_p_search when v(dp9_in)=$&half fall=1 from=250n to=350n
meas tran entry_p_search when error_p_search=0 fall=last from=300n to=550n
meas tran start_p_search find error_p_search at=300n
meas tran end_p_search find error_p_search at=550n

let edge_n_search = -1
let entry_n_search = -1
let start_n_search = -1
let end_n_search = 1
let error_n_search = abs(v(bot_n9) - v(vrefn)) - band
meas tran edge_n_search when v(dn9_in)=$&half rise=1 from=250n to=350n
meas tran entry_n_search when error_n_search=0 fall=last from=300n to=550n
meas tran start_n_search find error_n_search at=300n
meas tran end_n_search find error_n_search at=550n

* time the return to reset, P plate falling and N plate rising
let edge_p_reset = -1
let entry_p_reset = -1
let start_p_reset = -1
let end_p_reset = 1
let error_p_reset = abs(v(bot_p9) - v(vrefn)) - band
meas tran edge_p_reset when v(dp9_in)=$&half rise=1 from=650n to=750n
meas tran entry_p_reset when error_p_reset=0 fall=last from=700n to=940n
meas tran start_p_reset find error_p_reset at=700n
meas tran end_p_reset find error_p_reset at=940n

let edge_n_reset = -1
let entry_n_reset = -1
let start_n_reset = -1
let end_n_reset = 1
let error_n_reset = abs(v(bot_n9) - v(vrefp)) - band
meas tran edge_n_reset when v(dn9_in)=$&half fall=1 from=650n to=750n
meas tran entry_n_reset when error_n_reset=0 fall=last from=700n to=940n
meas tran start_n_reset find error_n_reset at=700n
meas tran end_n_reset find error_n_reset at=940n

* turn each edge into a settling time
* An edge with a failed measure, a plate that did not start from its other rail,
* or one outside its band at the end reads 1000 ns, far above the row's limit.
let settle_p_search_ns = 1000
if (start_p_search gt swing / 2) and (edge_p_search gt 0) and (entry_p_search gt edge_p_search) and (end_p_search lt 0)
  let settle_p_search_ns = (entry_p_search - edge_p_search) * 1e9
else
  echo "P plate rise on the search step: edge not found or not settled"
end
let settle_n_search_ns = 1000
if (start_n_search gt swing / 2) and (edge_n_search gt 0) and (entry_n_search gt edge_n_search) and (end_n_search lt 0)
  let settle_n_search_ns = (entry_n_search - edge_n_search) * 1e9
else
  echo "N plate fall on the search step: edge not found or not settled"
end
let settle_p_reset_ns = 1000
if (start_p_reset gt swing / 2) and (edge_p_reset gt 0) and (entry_p_reset gt edge_p_reset) and (end_p_reset lt 0)
  let settle_p_reset_ns = (entry_p_reset - edge_p_reset) * 1e9
else
  echo "P plate fall on the return to reset: edge not found or not settled"
end
let settle_n_reset_ns = 1000
if (start_n_reset gt swing / 2) and (edge_n_reset gt 0) and (entry_n_reset gt edge_n_reset) and (end_n_reset lt 0)
  let settle_n_reset_ns = (entry_n_reset - edge_n_reset) * 1e9
else
  echo "N plate rise on the return to reset: edge not found or not settled"
end

* take the slowest edge
let settle_msb_ns = settle_p_search_ns
if settle_n_search_ns gt settle_msb_ns
  let settle_msb_ns = settle_n_search_ns
end
if settle_p_reset_ns gt settle_msb_ns
  let settle_msb_ns = settle_p_reset_ns
end
if settle_n_reset_ns gt settle_msb_ns
  let settle_msb_ns = settle_n_reset_ns
end
print settle_p_search_ns settle_n_search_ns settle_p_reset_ns settle_n_reset_ns
print settle_msb_ns

* compare a P and an N plate on the same step
* Both are loaded alike, because the halves are mirror images. The ratio is the
* 10 to 90% fall time of one plate over the rise time of the other, and the skew
* is the time by which the falling plate crosses mid-swing after the rising one.
let low = v(vrefn)[0] + 0.1 * swing
let middle = v(vrefn)[0] + 0.5 * swing
let high = v(vrefn)[0] + 0.9 * swing
meas tran rise_low_search when v(bot_p9)=$&low rise=1 from=300n to=550n
meas tran rise_high_search when v(bot_p9)=$&high rise=1 from=300n to=550n
meas tran fall_high_search when v(bot_n9)=$&high fall=1 from=300n to=550n
meas tran fall_low_search when v(bot_n9)=$&low fall=1 from=300n to=550n
meas tran fall_high_reset when v(bot_p9)=$&high fall=1 from=700n to=940n
meas tran fall_low_reset when v(bot_p9)=$&low fall=1 from=700n to=940n
meas tran rise_low_reset when v(bot_n9)=$&low rise=1 from=700n to=940n
meas tran rise_high_reset when v(bot_n9)=$&high rise=1 from=700n to=940n
let fall_rise_search = (fall_low_search - fall_high_search) / (rise_high_search - rise_low_search)
let fall_rise_reset = (fall_low_reset - fall_high_reset) / (rise_high_reset - rise_low_reset)
meas tran rise_middle_search when v(bot_p9)=$&middle rise=1 from=300n to=550n
meas tran fall_middle_search when v(bot_n9)=$&middle fall=1 from=300n to=550n
meas tran fall_middle_reset when v(bot_p9)=$&middle fall=1 from=700n to=940n
meas tran rise_middle_reset when v(bot_n9)=$&middle rise=1 from=700n to=940n
let skew_search_ns = (fall_middle_search - rise_middle_search) * 1e9
let skew_reset_ns = (fall_middle_reset - rise_middle_reset) * 1e9
print fall_rise_search fall_rise_reset skew_search_ns skew_reset_ns

* find the drivers' peak vrefp current on each bit-9 edge
meas tran vrefp_peak_search max i(vmeter) from=300n to=350n
meas tran vrefp_peak_reset max i(vmeter) from=700n to=750n
let vrefp_peak_search_ma = vrefp_peak_search * 1e3
let vrefp_peak_reset_ma = vrefp_peak_reset * 1e3
print vrefp_peak_search_ma vrefp_peak_reset_ma
rusage totiter traniter trantime
.endc
.end
