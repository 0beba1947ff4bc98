* Hybrid SAR/single-slope ADC top level

.include cdac_route.spice

* Compiled control for d_cosim, written by make rtl
* ngspice lower-cases the strings of a .model card, so make rtl copies the
* compiled control and its model card to a lower-case path unique to the
* checkout, and this include names that card. A run whose copy is gone stops on
* the missing include instead of hanging in Icarus.
.include ../build/rtl/adc_ctrl_cosim.spice

.subckt adc_top vinp vinn vrefp vrefn clk rst_n rsel1 rsel0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
+ avdd avss dvdd dvss params: vlogic=1.8

* Control in Icarus
* Thresholds sit at half the DC logic supply, so dvdd ripple does not move them.
aclkin [clk rst_n comp rsel1 rsel0] [d_clk d_rst_n d_comp d_rsel1 d_rsel0] to_logic
.model to_logic adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}

actrl [d_clk d_rst_n d_comp d_rsel1 d_rsel0]
+ [d_smp d_pre_smp d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0 d_done] adc_ctrl

adrive [d_smp d_pre_smp d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+  d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0
+  d_out9 d_out8 d_out7 d_out6 d_out5 d_out4 d_out3 d_out2 d_out1 d_out0 d_done]
+ [l_smp l_pre_smp l_dp9 l_dp8 l_dp7 l_dp6 l_dp5 l_dp4 l_dp3 l_dp2 l_dp1 l_dp0
+  l_dn9 l_dn8 l_dn7 l_dn6 l_dn5 l_dn4 l_dn3 l_dn2 l_dn1 l_dn0
+  l_out9 l_out8 l_out7 l_out6 l_out5 l_out4 l_out3 l_out2 l_out1 l_out0 l_done] to_cells
.model to_cells dac_bridge out_low=0 out_high={vlogic} t_rise=0.2n t_fall=0.2n

* Sampler gate drive
xsmp l_smp dvss dvss dvdd dvdd smp sky130_fd_sc_hd__buf_2
xsmpb l_smp dvss dvss dvdd dvdd smp_b sky130_fd_sc_hd__inv_2
xpsmp l_pre_smp dvss dvss dvdd dvdd pre_smp sky130_fd_sc_hd__buf_2

* Bottom-plate driver inputs
xbp9 l_dp9 dvss dvss dvdd dvdd dp9 sky130_fd_sc_hd__buf_1
xbp8 l_dp8 dvss dvss dvdd dvdd dp8 sky130_fd_sc_hd__buf_1
xbp7 l_dp7 dvss dvss dvdd dvdd dp7 sky130_fd_sc_hd__buf_1
xbp6 l_dp6 dvss dvss dvdd dvdd dp6 sky130_fd_sc_hd__buf_1
xbp5 l_dp5 dvss dvss dvdd dvdd dp5 sky130_fd_sc_hd__buf_1
xbp4 l_dp4 dvss dvss dvdd dvdd dp4 sky130_fd_sc_hd__buf_1
xbp3 l_dp3 dvss dvss dvdd dvdd dp3 sky130_fd_sc_hd__buf_1
xbp2 l_dp2 dvss dvss dvdd dvdd dp2 sky130_fd_sc_hd__buf_1
xbp1 l_dp1 dvss dvss dvdd dvdd dp1 sky130_fd_sc_hd__buf_1
xbp0 l_dp0 dvss dvss dvdd dvdd dp0 sky130_fd_sc_hd__buf_1
xbn9 l_dn9 dvss dvss dvdd dvdd dn9 sky130_fd_sc_hd__buf_1
xbn8 l_dn8 dvss dvss dvdd dvdd dn8 sky130_fd_sc_hd__buf_1
xbn7 l_dn7 dvss dvss dvdd dvdd dn7 sky130_fd_sc_hd__buf_1
xbn6 l_dn6 dvss dvss dvdd dvdd dn6 sky130_fd_sc_hd__buf_1
xbn5 l_dn5 dvss dvss dvdd dvdd dn5 sky130_fd_sc_hd__buf_1
xbn4 l_dn4 dvss dvss dvdd dvdd dn4 sky130_fd_sc_hd__buf_1
xbn3 l_dn3 dvss dvss dvdd dvdd dn3 sky130_fd_sc_hd__buf_1
xbn2 l_dn2 dvss dvss dvdd dvdd dn2 sky130_fd_sc_hd__buf_1
xbn1 l_dn1 dvss dvss dvdd dvdd dn1 sky130_fd_sc_hd__buf_1
xbn0 l_dn0 dvss dvss dvdd dvdd dn0 sky130_fd_sc_hd__buf_1

* Latch clock and decision
xclkc clk dvss dvss dvdd dvdd clkc sky130_fd_sc_hd__clkbuf_2
xcomp q dvss dvss dvdd dvdd comp sky130_fd_sc_hd__buf_1

* Output code
xout9 l_out9 dvss dvss dvdd dvdd dout9 sky130_fd_sc_hd__buf_1
xout8 l_out8 dvss dvss dvdd dvdd dout8 sky130_fd_sc_hd__buf_1
xout7 l_out7 dvss dvss dvdd dvdd dout7 sky130_fd_sc_hd__buf_1
xout6 l_out6 dvss dvss dvdd dvdd dout6 sky130_fd_sc_hd__buf_1
xout5 l_out5 dvss dvss dvdd dvdd dout5 sky130_fd_sc_hd__buf_1
xout4 l_out4 dvss dvss dvdd dvdd dout4 sky130_fd_sc_hd__buf_1
xout3 l_out3 dvss dvss dvdd dvdd dout3 sky130_fd_sc_hd__buf_1
xout2 l_out2 dvss dvss dvdd dvdd dout2 sky130_fd_sc_hd__buf_1
xout1 l_out1 dvss dvss dvdd dvdd dout1 sky130_fd_sc_hd__buf_1
xout0 l_out0 dvss dvss dvdd dvdd dout0 sky130_fd_sc_hd__buf_1
xdone l_done dvss dvss dvdd dvdd done sky130_fd_sc_hd__buf_1

* Analog core
xsampler vinp vinn top_p top_n lsb_p lsb_n vrefp vrefn smp smp_b avdd avss sampler

xcdac top_p top_n lsb_p lsb_n
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 avss cdac

xdrv dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0
+ bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 vrefp vrefn cdac_drv

* Top-plate wiring outside the array
xroute top_p top_n avss cdac_route

xpreamp top_p top_n pre_p pre_n vrefp pre_smp avdd avss preamp
xlatch pre_p pre_n clkc q qb avdd avss latch
.ends
