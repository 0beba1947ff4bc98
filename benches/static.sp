Whole ADC static error at eight DC inputs

.include ../spice/adc_top.spice
.include harness.spice

.param vlogic={dvdd}
.param lsb={2*1.2/1024}

* Inputs at code centres of the ideal transfer within 90% of full scale
* The static command bench replaces them by the code centres of the model of its corner.
.param vd1={(51-512+0.5)*lsb}
.param vd2={(183-512+0.5)*lsb}
.param vd3={(314-512+0.5)*lsb}
.param vd4={(446-512+0.5)*lsb}
.param vd5={(578-512+0.5)*lsb}
.param vd6={(709-512+0.5)*lsb}
.param vd7={(841-512+0.5)*lsb}
.param vd8={(972-512+0.5)*lsb}
.csparam input_1={vd1}
.csparam input_2={vd2}
.csparam input_3={vd3}
.csparam input_4={vd4}
.csparam input_5={vd5}
.csparam input_6={vd6}
.csparam input_7={vd7}
.csparam input_8={vd8}

* Step the input as each sample phase opens, the first from time 0
* No conversion is let pass. The sampler tracks the input through reset, so the
* first conversion samples like any other, as in the agreement search's decks.
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {dvdd}
vinp vinp_src 0 pwl(0 {0.6+vd1/2} 29.02u {0.6+vd1/2} 29.03u {0.6+vd2/2}
+ 55.02u {0.6+vd2/2} 55.03u {0.6+vd3/2} 81.02u {0.6+vd3/2} 81.03u {0.6+vd4/2}
+ 107.02u {0.6+vd4/2} 107.03u {0.6+vd5/2} 133.02u {0.6+vd5/2} 133.03u {0.6+vd6/2}
+ 159.02u {0.6+vd6/2} 159.03u {0.6+vd7/2} 185.02u {0.6+vd7/2} 185.03u {0.6+vd8/2})
vinn vinn_src 0 pwl(0 {0.6-vd1/2} 29.02u {0.6-vd1/2} 29.03u {0.6-vd2/2}
+ 55.02u {0.6-vd2/2} 55.03u {0.6-vd3/2} 81.02u {0.6-vd3/2} 81.03u {0.6-vd4/2}
+ 107.02u {0.6-vd4/2} 107.03u {0.6-vd5/2} 133.02u {0.6-vd5/2} 133.03u {0.6-vd6/2}
+ 159.02u {0.6-vd6/2} 159.03u {0.6-vd7/2} 185.02u {0.6-vd7/2} 185.03u {0.6-vd8/2})

.tran 5n 212.5u 0 20n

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
echo "warmup = 0"
print input_1 input_2 input_3 input_4 input_5 input_6 input_7 input_8
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
quit
.endc
