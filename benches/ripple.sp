Whole ADC midscale code under supply ripple

.include ../spice/adc_top.spice
.include harness.spice

* Both supplies sit at the row's DC value, so the logic levels follow vdd here.
.param vlogic={vdd}
.param lsb={2*1.2/1024}

* Input placed by the ripple command at the centre of this sample's code with
* L = 8, so the ramp stops mid-way whatever the offset
.param vd1={vd_placed}
.csparam input_1={vd1}
vinp vinp_src 0 {0.6+vd1/2}
vinn vinn_src 0 {0.6-vd1/2}

* Quiet until the third conversion samples at 55 us
* avdd carries 50 mVpp at 100 kHz. dvdd steps by 100 mVpp at 500 kHz, each edge
* on a falling clk edge, where the latch starts to evaluate.
vavdd avdd_src 0 sin({vdd} 25m 100k 55u)
vdvdd dvdd_src dvdd_square {vdd}
vsquare dvdd_square dvdd_offset pulse(0 0.1 55.5u 2n 2n 998n 2u)
voffset dvdd_offset dvdd_slip pwl(0 0 55.5u 0 55.502u -0.05 107.5u -0.05 107.502u -0.15)

* Slip the square by half a period for the conversions from 107 us on
* A conversion is exactly 13 periods of the square, so without the slip every
* rippled conversion would see dvdd at the same phase of each clock.
vslip dvdd_slip 0 pulse(0 0.2 108.5u 2n 2n 998n 2u)

.tran 5n 160.5u 0 20n

* Residue left on the top plates by the last SAR step
.meas tran residue_mv find par('1000*(v(xdut.top_p)-v(xdut.top_n))') at=142.9u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran dvdd_v find v(dvdd) at=1u
echo "dvdd = $&dvdd_v"
meas tran vrefp_v find v(vrefp) at=1u
meas tran avdd_pp pp v(avdd) from=56u to=160u
meas tran dvdd_pp pp v(dvdd) from=56u to=160u
let avdd_ripple_mv = 1000*avdd_pp
let dvdd_ripple_mv = 1000*dvdd_pp
print avdd_ripple_mv dvdd_ripple_mv
let lsb_v = 2*vrefp_v/1024
print lsb_v
echo "warmup = 1"
print input_1
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
