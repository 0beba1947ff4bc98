module adc_ctrl (clk,
    rsel,
    smp,
    pre_smp,
    dn,
    dp);
 input clk;
 input [1:0] rsel;
 output smp;
 output pre_smp;
 output [1:0] dn;
 output [1:0] dp;

 wire net1;
 wire net2;
 wire net4;
 wire net5;

 sky130_fd_sc_hd__dfstp_1 \smp$_DFFE_PN1P_  (.D(net2),
    .Q(net1),
    .SET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(net1),
    .X(smp));
 sky130_fd_sc_hd__dfrtp_1 \pre_smp$_DFFE_PN0P_  (.D(net2),
    .Q(pre_smp),
    .RESET_B(net2),
    .CLK(clk));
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
 sky130_fd_sc_hd__clkbuf_1 input1 (.A(rsel[0]),
    .X(net4));
 sky130_fd_sc_hd__clkbuf_1 input2 (.A(rsel[1]),
    .X(net5));
 sky130_fd_sc_hd__dfrtp_1 \rsel_meta[0]$_DFF_PN0_  (.D(net4),
    .Q(net6),
    .RESET_B(net2),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 \rsel_meta[1]$_DFF_PN0_  (.D(net5),
    .Q(net7),
    .RESET_B(net2),
    .CLK(clk));
endmodule
