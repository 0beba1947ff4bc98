module adc_ctrl (clk,
    smp,
    dn,
    dp);
 input clk;
 output smp;
 output [1:0] dn;
 output [1:0] dp;

 wire net1;
 wire net2;

 sky130_fd_sc_hd__dfstp_1 \smp$_DFFE_PN1P_  (.D(net2),
    .Q(net1),
    .SET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(net1),
    .X(smp));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(net2),
    .Q(dp[0]),
    .RESET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \count[1]$_DFF_PN0_  (.D(net2),
    .Q(dp[1]),
    .RESET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _144_ (.A(dp[0]),
    .Y(dn[0]));
 sky130_fd_sc_hd__buf_1 output2 (.A(net3),
    .X(dn[1]));
 sky130_fd_sc_hd__inv_1 _145_ (.A(dp[1]),
    .Y(net3));
endmodule
