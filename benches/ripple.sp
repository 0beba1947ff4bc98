Whole ADC midscale code under supply ripple

.include ../spice/adc_top.spice
.include harness.spice

* Both supplies sit at the row's DC value, so the logic levels follow vdd here.
.param vlogic={vdd}

* Input placed by the ripple command at the converter's own offset plus the centre
* of the ideal mid-ramp code above midscale, so the ramp stops mid-way whatever the offset
.param vd1={vd_placed}
.csparam input_1={vd1}
vinp vinp_src 0 {0.6+vd1/2}
vinn vinn_src 0 {0.6-vd1/2}

* Conversions let pass after reset
* The first conversion after reset always runs the 4-bit ramp, so a shorter
* ramp lets it pass. With the 4-bit ramp it is the quiet conversion.
.param lead={rsel == 0 ? 0 : 1}
.csparam warmup={lead}

* Quiet until the conversion after the quiet one samples
* avdd carries 50 mVpp at 100 kHz. dvdd steps by 100 mVpp at 500 kHz, each edge
* on a falling clk edge, where the latch starts to evaluate.
.param ripple_start={(29+lead*clocks)*1u}
.param slip_start={(29+(lead+2)*clocks)*1u}
vavdd avdd_src 0 sin({vdd} 25m 100k {ripple_start})
vdvdd dvdd_src dvdd_square {vdd}
vsquare dvdd_square dvdd_offset pulse(0 0.1 {ripple_start+0.5u} 2n 2n 998n 2u)
voffset dvdd_offset dvdd_slip pwl(0 0 {ripple_start+0.5u} 0 {ripple_start+0.502u} -0.05
+ {slip_start+0.5u} -0.05 {slip_start+0.502u} {-0.05-0.1*slip})

* Slip the square by half a period for the last two rippled conversions
* With an even number of clocks a conversion is a whole number of periods of the
* square (13 at 26 clocks, 8 at 16), so without the slip every rippled conversion
* would see dvdd at the same phase of each clock. At 19 clocks a conversion is
* 9.5 periods and the phase already alternates, so the slip is left out.
.param slip={clocks == 2*floor(clocks/2) ? 1 : 0}
vslip dvdd_slip 0 pulse(0 {0.2*slip} {slip_start+1.5u} 2n 2n 998n 2u)

.tran 5n {(29+(lead+4)*clocks+1.5)*1u} 0 20n

* Residue left on the top plates by the last SAR step
.meas tran residue_mv find par('1000*(v(xdut.top_p)-v(xdut.top_n))') at={(29+(lead+4)*clocks-ramp_counts-0.1)*1u}

* Window of the ripple check, from the first rippled conversion to the end
.csparam ripple_from={ripple_start+1u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran dvdd_v find v(dvdd) at=1u
echo "dvdd = $&dvdd_v"
meas tran vrefp_v find v(vrefp) at=1u
meas tran avdd_pp pp v(avdd) from=$&ripple_from
meas tran dvdd_pp pp v(dvdd) from=$&ripple_from
let avdd_ripple_mv = 1000*avdd_pp
let dvdd_ripple_mv = 1000*dvdd_pp
print avdd_ripple_mv dvdd_ripple_mv
let lsb_v = 2*vrefp_v/1024
print lsb_v
print warmup
print input_1
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
