module adc_ctrl (clk, smp, pre_smp, dp);
 input clk;
 output smp;
 output pre_smp;
 output [1:0] dp;
 sky130_fd_sc_hd__dfstp_1 r0 (.D(clk), .Q(smp), .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 r3 (.D(clk), .Q(pre_smp), .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 r1 (.D(clk), .Q(dp[0]), .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 r2 (.D(clk), .Q(dp[1]), .CLK(clk));
endmodule
