* Whole-ADC testbench harness

* Clock, reset and references
* Rising clk edges fall on whole microseconds. The first conversion after reset
* always takes 26 clocks and loads its code at 29 us. Conversion k >= 1 then
* samples from 29 + clocks (k - 1) us and loads at 29 + clocks k us.
vclk clk_src 0 pulse(0 {vlogic} 0 2n 2n 498n 1u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 1.3u 0 1.302u {vlogic})
rrst rst_src rst_n 1k

* Ramp select, held for the whole run
* 0 is the specified 4-bit ramp; a row's at = {rsel = N} sets another.
.param rsel=0
.param ramp_counts={rsel == 1 ? 8 : rsel == 2 ? 4 : 16}
.param clocks={rsel == 1 ? 19 : rsel == 2 ? 16 : 26}
vrsel1 rsel1_src 0 {vlogic*floor(rsel/2)}
rrsel1 rsel1_src rsel1 1k
vrsel0 rsel0_src 0 {vlogic*(rsel-2*floor(rsel/2))}
rrsel0 rsel0_src rsel0 1k

* Print the select for the post scripts, which check every conversion's length against it
.meas tran ramp_select param='rsel'
vvrefp vrefp_src 0 1.2
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0
rvrefn vrefn_src vrefn 10

* Supplies and input source impedance
ravdd avdd_src avdd 1
rdvdd dvdd_src dvdd 1
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Output loads
cout9 dout9 0 20f
cout8 dout8 0 20f
cout7 dout7 0 20f
cout6 dout6 0 20f
cout5 dout5 0 20f
cout4 dout4 0 20f
cout3 dout3 0 20f
cout2 dout2 0 20f
cout1 dout1 0 20f
cout0 dout0 0 20f
cdone done 0 20f

xdut vinp vinn vrefp vrefn clk rst_n rsel1 rsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ avdd 0 dvdd 0 adc_top vlogic={vlogic}
