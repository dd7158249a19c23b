module controller (CLK,
    RST_N,
    CMP_P,
    SELP_EXP);
 input CLK;
 input RST_N;
 input CMP_P;
 output SELP_EXP;

 wire clknet_0_CLK;
 wire _100_;
 wire _101_;

 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_CLK),
    .Y());
 sky130_fd_sc_hd__ha_1 _201_ (.A(_100_),
    .B(CMP_P),
    .COUT(_101_),
    .SUM());
 sky130_fd_sc_hd__dfrtp_1 \state_q[1]$_DFF_PN0_  (.CLK(clknet_0_CLK),
    .D(_101_),
    .RESET_B(RST_N),
    .Q(SELP_EXP));
 sky130_fd_sc_hd__inv_1 _202_ (.A(SELP_EXP),
    .Y(_100_));
endmodule
