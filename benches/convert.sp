Whole ADC converting four DC inputs, then full-scale and over-range inputs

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

* Full-scale and over-range inputs, in the specified mode at nominal devices only
* The other modes and the mismatch samples (where the kit's MC_MM_SWITCH is 1)
* stop after the four DC inputs to save CPU, because no row of theirs reads these
* codes. Each input has the opposite sign of the one before, so the DAC swings
* between its end codes.
.param range_count={rsel == 0 && MC_MM_SWITCH == 0 ? 4 : 0}
.param vd5=1.2
.param vd6=-1.2
.param vd7=1.3
.param vd8=-1.3
.csparam range_count={range_count}
.csparam range_1={vd5}
.csparam range_2={vd6}
.csparam range_3={vd7}
.csparam range_4={vd8}

* Conversions let pass after reset
* The first conversion after reset always runs the 4-bit ramp, so a shorter
* ramp lets it pass. With the 4-bit ramp it converts the first input, because
* the sampler tracks the input through reset.
.param lead={rsel == 0 ? 0 : 1}
.csparam warmup={lead}

* Step the input as each sample phase opens
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {dvdd}
vinp vinp_src 0 pwl(0 0.6 {max(29.02u+(lead-1)*clocks*1u,1n)} 0.6 {max(29.03u+(lead-1)*clocks*1u,11n)} {0.6+vd1/2}
+ {29.02u+lead*clocks*1u} {0.6+vd1/2} {29.03u+lead*clocks*1u} {0.6+vd2/2}
+ {29.02u+(lead+1)*clocks*1u} {0.6+vd2/2} {29.03u+(lead+1)*clocks*1u} {0.6+vd3/2}
+ {29.02u+(lead+2)*clocks*1u} {0.6+vd3/2} {29.03u+(lead+2)*clocks*1u} {0.6+vd4/2}
+ {29.02u+(lead+3)*clocks*1u} {0.6+vd4/2} {29.03u+(lead+3)*clocks*1u} {0.6+vd5/2}
+ {29.02u+(lead+4)*clocks*1u} {0.6+vd5/2} {29.03u+(lead+4)*clocks*1u} {0.6+vd6/2}
+ {29.02u+(lead+5)*clocks*1u} {0.6+vd6/2} {29.03u+(lead+5)*clocks*1u} {0.6+vd7/2}
+ {29.02u+(lead+6)*clocks*1u} {0.6+vd7/2} {29.03u+(lead+6)*clocks*1u} {0.6+vd8/2})
vinn vinn_src 0 pwl(0 0.6 {max(29.02u+(lead-1)*clocks*1u,1n)} 0.6 {max(29.03u+(lead-1)*clocks*1u,11n)} {0.6-vd1/2}
+ {29.02u+lead*clocks*1u} {0.6-vd1/2} {29.03u+lead*clocks*1u} {0.6-vd2/2}
+ {29.02u+(lead+1)*clocks*1u} {0.6-vd2/2} {29.03u+(lead+1)*clocks*1u} {0.6-vd3/2}
+ {29.02u+(lead+2)*clocks*1u} {0.6-vd3/2} {29.03u+(lead+2)*clocks*1u} {0.6-vd4/2}
+ {29.02u+(lead+3)*clocks*1u} {0.6-vd4/2} {29.03u+(lead+3)*clocks*1u} {0.6-vd5/2}
+ {29.02u+(lead+4)*clocks*1u} {0.6-vd5/2} {29.03u+(lead+4)*clocks*1u} {0.6-vd6/2}
+ {29.02u+(lead+5)*clocks*1u} {0.6-vd6/2} {29.03u+(lead+5)*clocks*1u} {0.6-vd7/2}
+ {29.02u+(lead+6)*clocks*1u} {0.6-vd7/2} {29.03u+(lead+6)*clocks*1u} {0.6-vd8/2})

* End half a clock after the DAC returns to its reset code from the last conversion
.tran 5n {(29+clocks*(3+lead+range_count)+1.5)*1u} 0 20n

* Residue left on the top plates by the last SAR step of the fourth input
.meas tran residue_mv find par('1000*(v(xdut.top_p)-v(xdut.top_n))') at={(29+(3+lead)*clocks-ramp_counts-0.1)*1u}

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
print warmup
print input_1 input_2 input_3 input_4
print range_count
if range_count > 0
  print range_1 range_2 range_3 range_4
end

* Find the extremes of the held nodes over every conversion
* Switching transients count, because a dip of a few ns past a rail already turns
* on the gate that holds the node. The windows run to the end of the transient.
* A failed measure leaves a value that fails its row.
let top_p_min = -1000
let top_p_max = 1000
meas tran top_p_min min v(xdut.top_p) from=3u
meas tran top_p_max max v(xdut.top_p) from=3u
let top_n_min = -1000
let top_n_max = 1000
meas tran top_n_min min v(xdut.top_n) from=3u
meas tran top_n_max max v(xdut.top_n) from=3u
let lsb_p_min = -1000
let lsb_p_max = 1000
meas tran lsb_p_min min v(xdut.lsb_p) from=3u
meas tran lsb_p_max max v(xdut.lsb_p) from=3u
let lsb_n_min = -1000
let lsb_n_max = 1000
meas tran lsb_n_min min v(xdut.lsb_n) from=3u
meas tran lsb_n_max max v(xdut.lsb_n) from=3u
print top_p_min top_p_max top_n_min top_n_max lsb_p_min lsb_p_max lsb_n_min lsb_n_max
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage everything
quit
.endc
