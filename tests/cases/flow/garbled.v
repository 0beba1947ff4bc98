module adc_ctrl (clk, smp, dp, dn);
 input clk;
 output smp;
 output [1:0] dp;
 output [1:0] dn;
 sky130_fd_sc_hd__dfstp_1 r0 (.D(clk), .Q(smp), .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 r1 (.D(clk), .Q(dp[0]) .CLK(clk)
 assign dn = ~dp;
endmodule
