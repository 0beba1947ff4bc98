Whole ADC across two changes of the ramp select

.include ../spice/adc_top.spice
.include harness.spice

.param vlogic={dvdd}
.param lsb={2*1.2/1024}

* Inputs at code centres 128, 384, 640 and 896
* Code 640 is the quiet input, converted first from reset and again around each change.
.param vd1={(128-512+0.5)*lsb}
.param vd2={(384-512+0.5)*lsb}
.param vd3={(640-512+0.5)*lsb}
.param vd4={(896-512+0.5)*lsb}

* Select changes
* 00 to 10 in clock 5 of conversion 1, a SAR clock, so conversion 2 takes the
* 2-bit ramp. 10 to 01 in clock 13 of conversion 6, a ramp clock after clock
* N - 4, so conversion 7 keeps the 2-bit ramp and conversion 8 takes the 3-bit one.
* Both lie a quarter clock from the nearest edge of clk.
.param change_1=34.25u
.param change_1_rsel=2
.param change_2=132.25u
.param change_2_rsel=1
.csparam change_1={change_1}
.csparam change_1_rsel={change_1_rsel}
.csparam change_2={change_2}
.csparam change_2_rsel={change_2_rsel}

* Pin levels from reset and after each change
.csparam pin1_0={vlogic*floor(rsel/2)}
.csparam pin1_1={vlogic*floor(change_1_rsel/2)}
.csparam pin1_2={vlogic*floor(change_2_rsel/2)}
.csparam pin0_0={vlogic*(rsel-2*floor(rsel/2))}
.csparam pin0_1={vlogic*(change_1_rsel-2*floor(change_1_rsel/2))}
.csparam pin0_2={vlogic*(change_2_rsel-2*floor(change_2_rsel/2))}

* Conversions from reset, with the rule's length and select
* 0 ends at 29 us (26 clocks, reset), 1 at 55 (26, 00), 2 to 7 every 16 us up
* to 151 (10), and 8 to 11 every 19 us up to 227 (01). The quiet input runs in
* conversions 0, 1, 2, 6, 7 and 8, and the four inputs in 2 to 5 and 8 to 11.
.csparam input_0={vd3}
.csparam input_1={vd3}
.csparam input_2={vd3}
.csparam input_3={vd1}
.csparam input_4={vd2}
.csparam input_5={vd4}
.csparam input_6={vd3}
.csparam input_7={vd3}
.csparam input_8={vd3}
.csparam input_9={vd1}
.csparam input_10={vd2}
.csparam input_11={vd4}

* Step the input as each sample phase opens
vavdd avdd_src 0 {vdd}
vdvdd dvdd_src 0 {dvdd}
vinp vinp_src 0 pwl(0 {0.6+vd3/2}
+ 71.02u {0.6+vd3/2} 71.03u {0.6+vd1/2} 87.02u {0.6+vd1/2} 87.03u {0.6+vd2/2}
+ 103.02u {0.6+vd2/2} 103.03u {0.6+vd4/2} 119.02u {0.6+vd4/2} 119.03u {0.6+vd3/2}
+ 170.02u {0.6+vd3/2} 170.03u {0.6+vd1/2} 189.02u {0.6+vd1/2} 189.03u {0.6+vd2/2}
+ 208.02u {0.6+vd2/2} 208.03u {0.6+vd4/2})
vinn vinn_src 0 pwl(0 {0.6-vd3/2}
+ 71.02u {0.6-vd3/2} 71.03u {0.6-vd1/2} 87.02u {0.6-vd1/2} 87.03u {0.6-vd2/2}
+ 103.02u {0.6-vd2/2} 103.03u {0.6-vd4/2} 119.02u {0.6-vd4/2} 119.03u {0.6-vd3/2}
+ 170.02u {0.6-vd3/2} 170.03u {0.6-vd1/2} 189.02u {0.6-vd1/2} 189.03u {0.6-vd2/2}
+ 208.02u {0.6-vd2/2} 208.03u {0.6-vd4/2})

.tran 5n 228.5u 0 20n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drive the select pins through the harness's 1 kohm resistors
* The harness holds both sources at the DC level of rsel, so their waveforms
* are replaced before the run. Each edge takes 2 ns.
let edge_1 = change_1 + 2n
let edge_2 = change_2 + 2n
alter @vrsel1[pwl] = [ 0 $&pin1_0 $&change_1 $&pin1_0 $&edge_1 $&pin1_1 $&change_2 $&pin1_1 $&edge_2 $&pin1_2 ]
alter @vrsel0[pwl] = [ 0 $&pin0_0 $&change_1 $&pin0_0 $&edge_1 $&pin0_1 $&change_2 $&pin0_1 $&edge_2 $&pin0_2 ]

save v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(dvdd) v(vrefp) v(rsel1) v(rsel0)
run
meas tran dvdd_v find v(dvdd) at=1u
echo "dvdd = $&dvdd_v"
meas tran vrefp_v find v(vrefp) at=1u
let lsb_v = 2*vrefp_v/1024
print lsb_v
print change_1 change_1_rsel change_2 change_2_rsel

* Read the pins back a quarter clock after reset and after each change
let read_1 = change_1 + 0.25u
let read_2 = change_2 + 0.25u
meas tran pin1_read_0 find v(rsel1) at=4.25u
meas tran pin0_read_0 find v(rsel0) at=4.25u
meas tran pin1_read_1 find v(rsel1) at=$&read_1
meas tran pin0_read_1 find v(rsel0) at=$&read_1
meas tran pin1_read_2 find v(rsel1) at=$&read_2
meas tran pin0_read_2 find v(rsel0) at=$&read_2
print input_0 input_1 input_2 input_3 input_4 input_5 input_6 input_7 input_8 input_9 input_10 input_11
wrdata codes.txt v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
rusage everything
quit
.endc
