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

* Flip the avdd tone at an odd clock count
* A conversion of 19 clocks is 1.9 periods of the tone, so the four rippled
* conversions would sample within 0.3 period of one another. There the tone's
* sign flips 20, 40 and 60 us after it starts, 1 to 3 us into the sample phases
* of the last three rippled conversions, and the sampler opens at 144, 288, 72
* and 216 degrees of the tone. Each flip falls on a zero crossing, so avdd takes
* no step. At an even clock count the flip sources stay at 0 V.
* The sources are chosen by parameter because an .if block in a deck that loads
* the kit leaves the kit's own parameters undefined in ngspice 45.
.param flip={clocks == 2*floor(clocks/2) ? 0 : 1}
vavdd avdd_src avdd_flip1 sin({vdd} 25m 100k {ripple_start})
vflip1 avdd_flip1 avdd_flip2 sin(0 {-50m*flip} 100k {ripple_start+20u})
vflip2 avdd_flip2 avdd_flip3 sin(0 {50m*flip} 100k {ripple_start+40u})
vflip3 avdd_flip3 0 sin(0 {-50m*flip} 100k {ripple_start+60u})

* Step dvdd on falling clk edges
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
.csparam ripple_at={ripple_start}
.csparam avdd_dc={vdd}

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

* avdd where the sampler opens in each rippled conversion
let smp_level = v(xdut.smp) - dvdd_v/2
meas tran sample_1 when smp_level=0 fall=1 td=$&ripple_at
meas tran sample_2 when smp_level=0 fall=2 td=$&ripple_at
meas tran sample_3 when smp_level=0 fall=3 td=$&ripple_at
meas tran sample_4 when smp_level=0 fall=4 td=$&ripple_at
meas tran avdd_at_1 find v(avdd) at=$&sample_1
meas tran avdd_at_2 find v(avdd) at=$&sample_2
meas tran avdd_at_3 find v(avdd) at=$&sample_3
meas tran avdd_at_4 find v(avdd) at=$&sample_4
let sample_us_1 = 1e6*sample_1
let sample_us_2 = 1e6*sample_2
let sample_us_3 = 1e6*sample_3
let sample_us_4 = 1e6*sample_4
let avdd_sample_mv_1 = 1000*(avdd_at_1 - avdd_dc)
let avdd_sample_mv_2 = 1000*(avdd_at_2 - avdd_dc)
let avdd_sample_mv_3 = 1000*(avdd_at_3 - avdd_dc)
let avdd_sample_mv_4 = 1000*(avdd_at_4 - avdd_dc)
print sample_us_1 sample_us_2 sample_us_3 sample_us_4
print avdd_sample_mv_1 avdd_sample_mv_2 avdd_sample_mv_3 avdd_sample_mv_4
print warmup
print input_1
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
