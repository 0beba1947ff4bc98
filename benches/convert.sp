Whole ADC converting four DC inputs

.include ../spice/adc_top.spice
.include harness.spice

.param vlogic={dvdd}
.param lsb={2*1.2/1024}

* Inputs at code centres 128, 384, 640 and 896
.param vd1={(128-512+0.5)*lsb}
.param vd2={(384-512+0.5)*lsb}
.param vd3={(640-512+0.5)*lsb}
.param vd4={(896-512+0.5)*lsb}
.csparam input_1={vd1}
.csparam input_2={vd2}
.csparam input_3={vd3}
.csparam input_4={vd4}

* Step the input as each sample phase opens
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {dvdd}
vinp vinp_src 0 pwl(0 0.6 29.02u 0.6 29.03u {0.6+vd1/2} 55.02u {0.6+vd1/2} 55.03u {0.6+vd2/2}
+ 81.02u {0.6+vd2/2} 81.03u {0.6+vd3/2} 107.02u {0.6+vd3/2} 107.03u {0.6+vd4/2})
vinn vinn_src 0 pwl(0 0.6 29.02u 0.6 29.03u {0.6-vd1/2} 55.02u {0.6-vd1/2} 55.03u {0.6-vd2/2}
+ 81.02u {0.6-vd2/2} 81.03u {0.6-vd3/2} 107.02u {0.6-vd3/2} 107.03u {0.6-vd4/2})

.tran 5n 134.5u 0 20n

* Residue left on the top plates by the last SAR step
.meas tran residue_mv find par('1000*(v(xdut.top_p)-v(xdut.top_n))') at=116.9u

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
print input_1 input_2 input_3 input_4

* Find the extremes of the held nodes over every conversion
* Switching transients count, because a dip of a few ns past a rail already turns
* on the gate that holds the node. A failed measure leaves a value that fails its row.
let top_p_min = -1000
let top_p_max = 1000
meas tran top_p_min min v(xdut.top_p) from=3u to=134.5u
meas tran top_p_max max v(xdut.top_p) from=3u to=134.5u
let top_n_min = -1000
let top_n_max = 1000
meas tran top_n_min min v(xdut.top_n) from=3u to=134.5u
meas tran top_n_max max v(xdut.top_n) from=3u to=134.5u
let lsb_p_min = -1000
let lsb_p_max = 1000
meas tran lsb_p_min min v(xdut.lsb_p) from=3u to=134.5u
meas tran lsb_p_max max v(xdut.lsb_p) from=3u to=134.5u
let lsb_n_min = -1000
let lsb_n_max = 1000
meas tran lsb_n_min min v(xdut.lsb_n) from=3u to=134.5u
meas tran lsb_n_max max v(xdut.lsb_n) from=3u to=134.5u
print top_p_min top_p_max top_n_min top_n_max lsb_p_min lsb_p_max lsb_n_min lsb_n_max
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage everything
quit
.endc
