module wilrom_seq (CLK,
    EN,
    Q);
 input CLK;
 input EN;
 output Q;

 wire gated_clk;
 wire clknet_0_gated_clk;

 sky130_fd_sc_hd__dlxtn_1 clock_on$_DLATCH_N_  (.D(EN),
    .GATE_N(CLK),
    .Q(clock_on));
 sky130_fd_sc_hd__and2_1 _1_ (.A(CLK),
    .B(clock_on),
    .X(gated_clk));
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_gated_clk (.A(gated_clk),
    .X(clknet_0_gated_clk));
 sky130_fd_sc_hd__dfrtp_1 \step[0]$_DFF_PN1_  (.D(_2_),
    .Q(Q),
    .RESET_B(EN),
    .CLK(clknet_0_gated_clk));
 sky130_fd_sc_hd__dfstp_1 \step[1]$_DFF_PN1_  (.D(Q),
    .Q(_3_),
    .SET_B(EN),
    .CLK(clknet_0_gated_clk));
 sky130_fd_sc_hd__clkdlybuf4s15_1 hold1 (.A(_3_),
    .X(_4_));
 sky130_fd_sc_hd__inv_1 _2_ (.A(_4_),
    .Y(_2_));
endmodule
