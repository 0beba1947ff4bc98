Whole ADC code at the nominal ripple input

.include ../spice/adc_top.spice
.include harness.spice

* Both supplies sit at the row's DC value, quiet, as in the ripple deck.
.param vlogic={vdd}
.param lsb={2*1.2/1024}

* Centre of the ideal mid-ramp code above midscale, then half an LSB above it
.param vd1={(ramp_counts/2+0.5)*lsb}
.param vd2={vd1+0.5*lsb}
.csparam input_1={vd1}
.csparam input_2={vd2}

* Step the input as the second sample phase after the warm-up opens
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {vdd}
vinp vinp_src 0 pwl(0 {0.6+vd1/2} {29.02u+clocks*1u} {0.6+vd1/2} {29.03u+clocks*1u} {0.6+vd2/2})
vinn vinn_src 0 pwl(0 {0.6-vd1/2} {29.02u+clocks*1u} {0.6-vd1/2} {29.03u+clocks*1u} {0.6-vd2/2})

.tran 5n {(29+2*clocks+1.5)*1u} 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
meas tran dvdd_v find v(dvdd) at=1u
echo "dvdd = $&dvdd_v"
meas tran vrefp_v find v(vrefp) at=1u
let lsb_v = 2*vrefp_v/1024
print lsb_v
echo "warmup = 1"
print input_1 input_2
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
